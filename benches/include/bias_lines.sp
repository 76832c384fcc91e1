* vbn and vbp as the bias cell makes them, from a 10 uA source each

Ibn vbias vbn 10u
Rbn vbn 0 10meg
Cbn vbn 0 1p
Xbn vbn vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=16 L=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018
Ibp vbp 0 10u
Rbp vbp vbias 10meg
Cbp vbp vbias 1p
Xbp vbp vbp vbias vbias sky130_fd_pr__pfet_g5v0d10v5 W=40 L=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.00725 nrs=0.00725
