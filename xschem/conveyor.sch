v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -400 -560 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -520 0 0 {name=p3 lab=vbn}
C {devices/ipin.sym} -400 -480 0 0 {name=p4 lab=vbp}
C {devices/ipin.sym} -400 -440 0 0 {name=p5 lab=vweh}
C {devices/ipin.sym} -400 -400 0 0 {name=p6 lab=vwel}
C {devices/ipin.sym} -400 -360 0 0 {name=p7 lab=we_hi}
C {devices/ipin.sym} -400 -320 0 0 {name=p8 lab=we_hi_b}
C {devices/ipin.sym} -400 -280 0 0 {name=p9 lab=we_on}
C {devices/ipin.sym} -400 -240 0 0 {name=p10 lab=we_on_b}
C {devices/iopin.sym} -400 -200 0 0 {name=p11 lab=we}
C {devices/iopin.sym} -400 -160 0 0 {name=p12 lab=z}
C {devices/opin.sym} -400 -120 0 0 {name=p13 lab=drive}
C {devices/ipin.sym} -400 -80 0 0 {name=p14 lab=gate}
T {y select} -60 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -260 0 0 {name=MY1 W=10 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {well on vweh} -60 -212 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -120 0 0 {name=MY2 W=10 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {nmos alone at 1.4 V} -60 -72 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 140 -160 0 0 {name=CY model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
T {holds y} 270 -170 0 0 0.2 0.2 {}
N 20 -230 20 -190 {}
N 20 -190 20 -150 {}
N 20 -190 140 -190 {}
N 140 -190 220 -190 {}
C {devices/lab_pin.sym} 20 -290 0 1 {name=l1 sig_type=std_logic lab=vweh}
C {devices/lab_pin.sym} 20 -260 0 1 {name=l2 sig_type=std_logic lab=vweh}
C {devices/lab_pin.sym} -20 -260 0 0 {name=l3 sig_type=std_logic lab=we_hi_b}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l4 sig_type=std_logic lab=vwel}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 -120 0 0 {name=l6 sig_type=std_logic lab=we_hi_b}
C {devices/lab_pin.sym} 140 -130 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 -190 0 1 {name=ly sig_type=std_logic lab=y}
T {x buffer, nmos pair (high state)} 340 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 440 -300 0 1 {name=MP3 W=60 L=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {load} 400 -252 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 560 -300 0 0 {name=MP4 W=60 L=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {load, density of mp5} 500 -252 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -150 0 0 {name=MN1 W=80 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {pair, offset} 340 -102 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -150 0 1 {name=MN2 W=80 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {against area} 560 -102 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 480 -40 0 0 {name=MNS W=10 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {tail switch} 420 8 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 480 60 0 0 {name=MNT W=32 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {tail, 20 uA from vbn} 420 108 0 0 0.2 0.2 {}
N 420 -270 420 -230 {}
N 420 -230 420 -180 {}
C {devices/lab_wire.sym} 420 -250 0 0 {name=w8 sig_type=std_logic lab=nd}
N 580 -270 580 -230 {}
N 580 -230 580 -180 {}
N 460 -300 540 -300 {}
N 460 -300 460 -230 {}
N 460 -230 420 -230 {}
N 500 -120 500 -70 {}
C {devices/lab_wire.sym} 500 -95 0 0 {name=w9 sig_type=std_logic lab=ntail}
N 420 -120 500 -120 {}
N 500 -120 580 -120 {}
N 500 -10 500 30 {}
C {devices/lab_wire.sym} 500 10 0 0 {name=w10 sig_type=std_logic lab=nsrc}
N 580 -230 660 -230 {}
C {devices/lab_pin.sym} 660 -230 0 1 {name=ln1 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 420 -330 0 0 {name=l11 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 420 -300 0 0 {name=l12 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 580 -330 0 1 {name=l13 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 580 -300 0 1 {name=l14 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 380 -150 0 0 {name=l15 sig_type=std_logic lab=xs}
C {devices/lab_pin.sym} 620 -150 0 1 {name=l16 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 420 -150 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 -150 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 460 -40 0 0 {name=l19 sig_type=std_logic lab=we_hi}
C {devices/lab_pin.sym} 500 -40 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 460 60 0 0 {name=l21 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 500 90 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 60 0 1 {name=l23 sig_type=std_logic lab=VSS}
T {x buffer, pmos pair (low state)} 740 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 880 -370 0 0 {name=MPT W=80 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {tail, 20 uA from vbp} 820 -322 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 880 -280 0 0 {name=MPS W=20 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {tail switch, low drop} 820 -232 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -160 0 0 {name=MP1 W=160 L=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {pair, offset} 740 -112 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -160 0 1 {name=MP2 W=160 L=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {against area} 960 -112 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 0 0 1 {name=MN3 W=48 L=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {load} 800 48 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 0 0 0 {name=MN4 W=48 L=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {load, density of mn5} 900 48 0 0 0.2 0.2 {}
N 900 -340 900 -310 {}
C {devices/lab_wire.sym} 900 -325 0 0 {name=w24 sig_type=std_logic lab=psrc}
N 900 -250 900 -190 {}
C {devices/lab_wire.sym} 900 -220 0 0 {name=w25 sig_type=std_logic lab=ptail}
N 820 -190 900 -190 {}
N 900 -190 980 -190 {}
N 820 -130 820 -70 {}
N 820 -70 820 -30 {}
C {devices/lab_wire.sym} 820 -100 0 0 {name=w26 sig_type=std_logic lab=pd}
N 980 -130 980 -70 {}
N 980 -70 980 -30 {}
N 860 0 940 0 {}
N 860 0 860 -70 {}
N 860 -70 820 -70 {}
N 980 -70 1060 -70 {}
C {devices/lab_pin.sym} 1060 -70 0 1 {name=lp1 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 900 -400 0 1 {name=l27 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 900 -370 0 1 {name=l28 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 860 -370 0 0 {name=l29 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 860 -280 0 0 {name=l30 sig_type=std_logic lab=we_hi}
C {devices/lab_pin.sym} 900 -280 0 1 {name=l31 sig_type=std_logic lab=psrc}
C {devices/lab_pin.sym} 780 -160 0 0 {name=l32 sig_type=std_logic lab=xs}
C {devices/lab_pin.sym} 1020 -160 0 1 {name=l33 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 820 -160 0 1 {name=l34 sig_type=std_logic lab=ptail}
C {devices/lab_pin.sym} 980 -160 0 0 {name=l35 sig_type=std_logic lab=ptail}
C {devices/lab_pin.sym} 820 30 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 0 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 980 30 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 980 0 0 1 {name=l39 sig_type=std_logic lab=VSS}
T {x buffer, second stage} 1140 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1280 -340 0 0 {name=MSC W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {gain path, high state} 1220 -292 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1280 -250 0 0 {name=MSD W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {source bias, low state, well on vbp} 1220 -202 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 -310 0 0 {name=MP5 W=40 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {10 uA from vbp or gain} 1340 -262 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1280 -140 0 0 {name=MSA W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {gain path, low state} 1220 -92 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1280 -50 0 0 {name=MSB W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {sink bias, high state} 1220 -2 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 -110 0 0 {name=MN5 W=32 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {20 uA from vbn or gain} 1340 -62 0 0 0.2 0.2 {}
N 1300 -310 1300 -280 {}
C {devices/lab_wire.sym} 1300 -295 0 0 {name=w40 sig_type=std_logic lab=gp}
N 1300 -310 1340 -310 {}
N 1340 -310 1380 -310 {}
N 1300 -110 1300 -80 {}
C {devices/lab_wire.sym} 1300 -95 0 0 {name=w41 sig_type=std_logic lab=gn}
N 1300 -110 1340 -110 {}
N 1340 -110 1380 -110 {}
N 1420 -280 1420 -200 {}
N 1420 -200 1420 -140 {}
C {devices/lab_wire.sym} 1420 -240 0 0 {name=w42 sig_type=std_logic lab=drive}
C {devices/lab_pin.sym} 1300 -370 0 1 {name=l43 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1300 -340 0 1 {name=l44 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1260 -340 0 0 {name=l45 sig_type=std_logic lab=we_hi_b}
C {devices/lab_pin.sym} 1300 -220 0 1 {name=l46 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1300 -250 0 1 {name=l47 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1260 -250 0 0 {name=l48 sig_type=std_logic lab=we_hi}
C {devices/lab_pin.sym} 1300 -170 0 1 {name=l49 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 1300 -140 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1260 -140 0 0 {name=l51 sig_type=std_logic lab=we_hi_b}
C {devices/lab_pin.sym} 1300 -20 0 1 {name=l52 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1300 -50 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1260 -50 0 0 {name=l54 sig_type=std_logic lab=we_hi}
C {devices/lab_pin.sym} 1420 -340 0 1 {name=l55 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1420 -310 0 1 {name=l56 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1420 -80 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 -110 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1580 -300 0 0 {name=RZH W=1.41 L=66.7 model=res_high_po spiceprefix=X mult=1}
T {nulling zero, 15 k} 1440 -372 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 -390 0 0 {name=CCH model=cap_mim_m3_1 W=64 L=64 MF=1 spiceprefix=X}
T {miller 8.2 pF, high state} 1890 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1580 -130 2 0 {name=RZL W=1.41 L=85 model=res_high_po spiceprefix=X mult=1}
T {nulling zero, 20 k} 1400 -152 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 -40 0 0 {name=CCL model=cap_mim_m3_1 W=55 L=55 MF=1 spiceprefix=X}
T {miller 6 pF, low state} 1890 -50 0 0 0.2 0.2 {}
N 1420 -200 1580 -200 {}
N 1580 -270 1580 -200 {}
N 1580 -200 1580 -160 {}
N 1580 -200 1760 -200 {}
C {devices/lab_pin.sym} 1760 -200 0 1 {name=ldrive sig_type=std_logic lab=drive}
N 1580 -330 1580 -440 {}
N 1580 -440 1720 -440 {}
N 1720 -440 1720 -360 {}
N 1720 -360 1760 -360 {}
C {devices/lab_wire.sym} 1650 -440 0 0 {name=w59 sig_type=std_logic lab=zh}
N 1580 -230 1640 -230 {}
N 1640 -230 1640 -270 {}
C {sky130_fd_pr/res_high_po.sym} 1640 -300 0 0 {name=RZHP W=1.41 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1620 -300 0 0 {name=l59b sig_type=std_logic lab=VSS}
N 1640 -330 1640 -350 {}
N 1640 -350 1700 -350 {}
C {devices/lab_wire.sym} 1670 -350 0 0 {name=w59a sig_type=std_logic lab=zhp}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1680 -380 0 0 {name=MZH W=8 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 1700 -410 1700 -420 {}
N 1700 -420 1720 -420 {}
C {devices/lab_pin.sym} 1700 -380 0 1 {name=l59d sig_type=std_logic lab=zhp}
C {devices/lab_pin.sym} 1660 -380 0 0 {name=l59f sig_type=std_logic lab=we_on}
T {12 k in parallel while the cell is open} 1440 -252 0 0 0.2 0.2 {}
N 1580 -100 1580 -10 {}
N 1580 -10 1760 -10 {}
C {devices/lab_wire.sym} 1700 -10 0 0 {name=w60 sig_type=std_logic lab=zl}
N 1580 -200 1580 -180 {}
N 1580 -180 1500 -180 {}
N 1500 -180 1500 -100 {}
C {sky130_fd_pr/res_high_po.sym} 1500 -70 2 0 {name=RZLP W=1.41 L=66.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1520 -70 0 1 {name=l60d sig_type=std_logic lab=VSS}
N 1500 -40 1500 30 {}
C {devices/lab_wire.sym} 1500 0 0 0 {name=w60c sig_type=std_logic lab=zlp}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1540 60 0 1 {name=MZL W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 1520 30 1500 30 {}
N 1520 90 1520 110 {}
N 1520 110 1700 110 {}
N 1700 110 1700 -10 {}
C {devices/lab_pin.sym} 1520 60 0 0 {name=l60f sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1560 60 0 1 {name=l60h sig_type=std_logic lab=we_on_b}
T {15 k in parallel while the cell is open} 1560 122 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1760 -420 0 1 {name=l61 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1760 -70 0 1 {name=l62 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 1560 -300 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1600 -130 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {pass device and z mirror} 1840 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1980 -310 0 0 {name=MPP W=200 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {pass, gate reaches 0.2 V} 1920 -262 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1980 -180 0 0 {name=MC1 W=40 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {cascode} 1920 -132 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2020 -60 0 1 {name=MM1 W=240 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {input under 1.1 V} 1980 -12 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2140 -60 0 0 {name=MM2 W=240 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {output} 2080 -12 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2180 -180 0 1 {name=MC2 W=40 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {cascode} 2140 -132 0 0 0.2 0.2 {}
N 2000 -280 2000 -240 {}
N 2000 -240 2000 -210 {}
C {devices/lab_wire.sym} 2000 -260 0 0 {name=w65 sig_type=std_logic lab=a}
N 2000 -150 2000 -90 {}
C {devices/lab_wire.sym} 2000 -120 0 0 {name=w66 sig_type=std_logic lab=b1}
N 2160 -150 2160 -90 {}
C {devices/lab_wire.sym} 2160 -120 0 0 {name=w67 sig_type=std_logic lab=b2}
N 2040 -60 2080 -60 {}
N 2080 -60 2120 -60 {}
N 2000 -240 2080 -240 {}
N 2080 -240 2080 -60 {}
N 2160 -210 2160 -260 {}
C {devices/lab_pin.sym} 2160 -260 0 1 {name=lz sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 2000 -340 0 1 {name=l68 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 2000 -310 0 1 {name=l69 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1960 -310 0 0 {name=l70 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1960 -180 0 0 {name=l71 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 2200 -180 0 1 {name=l72 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 2000 -180 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2160 -180 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2000 -30 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2000 -60 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2160 -30 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2160 -60 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2380 -310 0 0 {name=MPC W=10 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {cascode bias, 2.6 uA} 2320 -262 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2380 -180 0 0 {name=MNC W=2 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {sets vds of mm1, mm2} 2320 -132 0 0 0.2 0.2 {}
N 2400 -280 2400 -240 {}
N 2400 -240 2400 -210 {}
C {devices/lab_wire.sym} 2400 -260 0 0 {name=w79 sig_type=std_logic lab=vc}
N 2400 -240 2340 -240 {}
N 2340 -240 2340 -180 {}
N 2340 -180 2360 -180 {}
N 2400 -240 2460 -240 {}
C {devices/lab_pin.sym} 2460 -240 0 1 {name=lvc sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 2400 -340 0 1 {name=l80 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2400 -310 0 1 {name=l81 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2360 -310 0 0 {name=l82 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2400 -150 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2400 -180 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {x and z legs} 2540 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2680 -370 0 0 {name=MPX W=400 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {x leg, 20 uA, area for match} 2620 -322 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2680 -280 0 0 {name=MPXQ[24:0] W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {switch (high) or cascode (low), units of mpq} 2620 -232 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 -150 0 0 {name=MPR W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {replica, density of mpq} 2740 -102 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 -30 0 0 {name=MNR W=6 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {replica sink, 0.9 uA} 2740 18 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3040 -370 0 0 {name=MPZ W=400 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {z leg, copy of x leg} 2980 -322 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3040 -280 0 0 {name=MPQ[24:0] W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {cascode, 25 units of 4/1 as drawn} 2980 -232 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3040 -30 0 0 {name=MNY W=6 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {returns replica current} 2980 18 0 0 0.2 0.2 {}
N 2700 -340 2700 -310 {}
C {devices/lab_wire.sym} 2700 -325 0 0 {name=w85 sig_type=std_logic lab=xd}
N 2700 -250 2700 -200 {}
N 2700 -200 2820 -200 {}
N 2820 -200 2820 -180 {}
N 2700 -200 2640 -200 {}
C {devices/lab_pin.sym} 2640 -200 0 0 {name=lx sig_type=std_logic lab=x}
N 2820 -120 2820 -100 {}
N 2820 -100 2820 -60 {}
C {devices/lab_wire.sym} 2820 -110 0 0 {name=w86 sig_type=std_logic lab=r}
N 2820 -100 2760 -100 {}
N 2760 -100 2760 -150 {}
N 2760 -150 2780 -150 {}
N 2760 -100 2720 -100 {}
C {devices/lab_pin.sym} 2720 -100 0 0 {name=lr sig_type=std_logic lab=r}
N 3060 -340 3060 -310 {}
C {devices/lab_wire.sym} 3060 -325 0 0 {name=w87 sig_type=std_logic lab=zc}
N 3060 -250 3060 -200 {}
N 3060 -200 3060 -60 {}
N 3060 -200 3120 -200 {}
C {devices/lab_pin.sym} 3120 -200 0 1 {name=lz2 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 2700 -400 0 1 {name=l88 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2700 -370 0 1 {name=l89 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2660 -370 0 0 {name=l90 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 3060 -400 0 1 {name=l91 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 3060 -370 0 1 {name=l92 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 3020 -370 0 0 {name=l93 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2660 -280 0 0 {name=l94 sig_type=std_logic lab=qx}
C {devices/lab_pin.sym} 2700 -280 0 1 {name=l95 sig_type=std_logic lab=xd}
C {devices/lab_pin.sym} 3020 -280 0 0 {name=l96 sig_type=std_logic lab=qz}
C {devices/lab_pin.sym} 3060 -280 0 1 {name=l97 sig_type=std_logic lab=zc}
C {devices/lab_pin.sym} 2820 -150 0 1 {name=l98 sig_type=std_logic lab=x}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 70 0 0 {name=MRS W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {replica off, low state} 2740 118 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3040 70 0 0 {name=MYS W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 2820 0 2820 40 {}
C {devices/lab_wire.sym} 2820 20 0 0 {name=w99 sig_type=std_logic lab=rs}
N 3060 0 3060 40 {}
C {devices/lab_wire.sym} 3060 20 0 0 {name=w100 sig_type=std_logic lab=ys}
C {devices/lab_pin.sym} 2780 -30 0 0 {name=l101 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2820 -30 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3020 -30 0 0 {name=l103 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 3060 -30 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2780 70 0 0 {name=l105 sig_type=std_logic lab=we_hi}
C {devices/lab_pin.sym} 2820 100 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2820 70 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3020 70 0 0 {name=l108 sig_type=std_logic lab=we_hi}
C {devices/lab_pin.sym} 3060 100 0 1 {name=l109 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3060 70 0 1 {name=l110 sig_type=std_logic lab=VSS}
T {cascode gates} 3140 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3280 -210 0 0 {name=MQ2 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3280 -110 0 0 {name=MQ1 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {qx to vss, high state} 3220 -62 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3440 -210 0 0 {name=MQ4 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3440 -110 0 0 {name=MQ3 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {qz to replica, high state} 3380 -62 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3580 -370 0 0 {name=MPK W=10 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {cascode bias} 3520 -322 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3620 -250 0 1 {name=MNK W=20 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {x and z drains near 2 V} 3580 -202 0 0 0.2 0.2 {}
N 3300 -180 3300 -160 {}
N 3300 -160 3300 -140 {}
N 3460 -180 3460 -160 {}
N 3460 -160 3460 -140 {}
N 3300 -160 3360 -160 {}
N 3460 -160 3520 -160 {}
C {devices/lab_pin.sym} 3360 -160 0 1 {name=lqx sig_type=std_logic lab=qx}
C {devices/lab_pin.sym} 3520 -160 0 1 {name=lqz sig_type=std_logic lab=qz}
N 3300 -240 3300 -280 {}
N 3300 -280 3460 -280 {}
C {devices/lab_wire.sym} 3300 -260 0 0 {name=w111 sig_type=std_logic lab=vcas}
N 3460 -240 3460 -280 {}
N 3460 -280 3600 -280 {}
N 3600 -340 3600 -310 {}
N 3600 -310 3600 -280 {}
N 3600 -280 3600 -280 {}
N 3600 -310 3660 -310 {}
N 3660 -310 3660 -250 {}
N 3660 -250 3640 -250 {}
C {devices/lab_pin.sym} 3260 -210 0 0 {name=l112 sig_type=std_logic lab=we_hi_b}
C {devices/lab_pin.sym} 3420 -210 0 0 {name=l113 sig_type=std_logic lab=we_hi_b}
C {devices/lab_pin.sym} 3260 -110 0 0 {name=l114 sig_type=std_logic lab=we_hi}
C {devices/lab_pin.sym} 3420 -110 0 0 {name=l115 sig_type=std_logic lab=we_hi}
C {devices/lab_pin.sym} 3300 -80 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3460 -80 0 1 {name=l117 sig_type=std_logic lab=r}
C {devices/lab_pin.sym} 3300 -110 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3300 -210 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3460 -110 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3460 -210 0 1 {name=l121 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3600 -400 0 1 {name=l122 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 3600 -370 0 1 {name=l123 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 3560 -370 0 0 {name=l124 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 3600 -220 0 0 {name=l125 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3600 -250 0 0 {name=l126 sig_type=std_logic lab=VSS}
T {we switches} 3740 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3860 -360 2 0 {name=MF2 W=40 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {blocks both ways} 3800 -424 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3820 -200 0 0 {name=MF1 W=40 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {force, low ron} 3760 -152 0 0 0.2 0.2 {}
N 3840 -330 3840 -230 {}
C {devices/lab_wire.sym} 3840 -280 0 0 {name=w127 sig_type=std_logic lab=fm}
C {devices/lab_pin.sym} 3840 -390 0 1 {name=l128 sig_type=std_logic lab=we}
C {devices/lab_pin.sym} 3840 -170 0 1 {name=l129 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 3800 -200 0 0 {name=l130 sig_type=std_logic lab=we_on_b}
C {devices/lab_pin.sym} 3880 -360 0 1 {name=l131 sig_type=std_logic lab=we_on_b}
C {devices/lab_pin.sym} 3840 -200 0 1 {name=l132 sig_type=std_logic lab=fm}
C {devices/lab_pin.sym} 3840 -360 0 0 {name=l133 sig_type=std_logic lab=fm}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4120 -360 2 0 {name=MS1 W=20 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {no dc current} 4060 -424 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4080 -200 0 0 {name=MS2 W=20 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {sense} 4020 -152 0 0 0.2 0.2 {}
N 4100 -330 4100 -230 {}
C {devices/lab_wire.sym} 4100 -280 0 0 {name=w134 sig_type=std_logic lab=sm}
C {devices/lab_pin.sym} 4100 -390 0 1 {name=l135 sig_type=std_logic lab=we}
C {devices/lab_pin.sym} 4100 -170 0 1 {name=l136 sig_type=std_logic lab=xs}
C {devices/lab_pin.sym} 4060 -200 0 0 {name=l137 sig_type=std_logic lab=we_on_b}
C {devices/lab_pin.sym} 4140 -360 0 1 {name=l138 sig_type=std_logic lab=we_on_b}
C {devices/lab_pin.sym} 4100 -200 0 1 {name=l139 sig_type=std_logic lab=sm}
C {devices/lab_pin.sym} 4100 -360 0 0 {name=l140 sig_type=std_logic lab=sm}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4380 -360 2 0 {name=ML2 W=20 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {cell open} 4320 -424 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4340 -200 0 0 {name=ML1 W=20 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {local sense} 4280 -152 0 0 0.2 0.2 {}
N 4360 -330 4360 -230 {}
C {devices/lab_wire.sym} 4360 -280 0 0 {name=w141 sig_type=std_logic lab=lm}
C {devices/lab_pin.sym} 4360 -390 0 1 {name=l142 sig_type=std_logic lab=xs}
C {devices/lab_pin.sym} 4360 -170 0 1 {name=l143 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 4320 -200 0 0 {name=l144 sig_type=std_logic lab=we_on}
C {devices/lab_pin.sym} 4400 -360 0 1 {name=l145 sig_type=std_logic lab=we_on}
C {devices/lab_pin.sym} 4360 -200 0 1 {name=l146 sig_type=std_logic lab=lm}
C {devices/lab_pin.sym} 4360 -360 0 0 {name=l147 sig_type=std_logic lab=lm}
