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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MY1 W=10 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vweh}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=y}
C {devices/lab_pin.sym} 20 0 0 1 {name=l3 lab=vweh}
C {devices/lab_pin.sym} -20 0 0 0 {name=l4 lab=we_hi_b}
T {y select high, well on vweh} -60 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 0 0 0 {name=MY2 W=10 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 280 -30 0 1 {name=l5 lab=y}
C {devices/lab_pin.sym} 280 30 0 1 {name=l6 lab=vwel}
C {devices/lab_pin.sym} 280 0 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 240 0 0 0 {name=l8 lab=we_hi_b}
T {y select low, nmos only} 200 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 0 0 0 {name=CY model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l9 lab=y}
C {devices/lab_pin.sym} 520 30 0 1 {name=l10 lab=VSS}
T {holds y against the pair} 460 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 0 0 0 {name=MN1 W=80 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l11 lab=nd}
C {devices/lab_pin.sym} 800 30 0 1 {name=l12 lab=ntail}
C {devices/lab_pin.sym} 800 0 0 1 {name=l13 lab=VSS}
C {devices/lab_pin.sym} 760 0 0 0 {name=l14 lab=xs}
T {pair, offset against area} 720 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 0 0 0 {name=MN2 W=80 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l15 lab=n1}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l16 lab=ntail}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l18 lab=y}
T {pair, offset against area} 980 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 0 0 0 {name=MP3 W=60 L=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l19 lab=VDDA}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l20 lab=nd}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l21 lab=VDDA}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l22 lab=nd}
T {load, density of mp5} 1240 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1560 0 0 0 {name=MP4 W=60 L=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1580 -30 0 1 {name=l23 lab=VDDA}
C {devices/lab_pin.sym} 1580 30 0 1 {name=l24 lab=n1}
C {devices/lab_pin.sym} 1580 0 0 1 {name=l25 lab=VDDA}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l26 lab=nd}
T {load, density of mp5} 1500 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1820 0 0 0 {name=MNS W=10 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1840 -30 0 1 {name=l27 lab=ntail}
C {devices/lab_pin.sym} 1840 30 0 1 {name=l28 lab=nsrc}
C {devices/lab_pin.sym} 1840 0 0 1 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 1800 0 0 0 {name=l30 lab=we_hi}
T {tail switch, high state} 1760 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 240 0 0 {name=MNT W=32 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 210 0 1 {name=l31 lab=nsrc}
C {devices/lab_pin.sym} 20 270 0 1 {name=l32 lab=VSS}
C {devices/lab_pin.sym} 20 240 0 1 {name=l33 lab=VSS}
C {devices/lab_pin.sym} -20 240 0 0 {name=l34 lab=vbn}
T {tail, 20 uA from vbn} -60 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 240 0 0 {name=MP1 W=160 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 280 210 0 1 {name=l35 lab=ptail}
C {devices/lab_pin.sym} 280 270 0 1 {name=l36 lab=pd}
C {devices/lab_pin.sym} 280 240 0 1 {name=l37 lab=ptail}
C {devices/lab_pin.sym} 240 240 0 0 {name=l38 lab=xs}
T {pair, offset against area} 200 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 240 0 0 {name=MP2 W=160 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 540 210 0 1 {name=l39 lab=ptail}
C {devices/lab_pin.sym} 540 270 0 1 {name=l40 lab=p1}
C {devices/lab_pin.sym} 540 240 0 1 {name=l41 lab=ptail}
C {devices/lab_pin.sym} 500 240 0 0 {name=l42 lab=y}
T {pair, offset against area} 460 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 240 0 0 {name=MN3 W=48 L=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 800 210 0 1 {name=l43 lab=pd}
C {devices/lab_pin.sym} 800 270 0 1 {name=l44 lab=VSS}
C {devices/lab_pin.sym} 800 240 0 1 {name=l45 lab=VSS}
C {devices/lab_pin.sym} 760 240 0 0 {name=l46 lab=pd}
T {load, density of mn5} 720 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 240 0 0 {name=MN4 W=48 L=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1060 210 0 1 {name=l47 lab=p1}
C {devices/lab_pin.sym} 1060 270 0 1 {name=l48 lab=VSS}
C {devices/lab_pin.sym} 1060 240 0 1 {name=l49 lab=VSS}
C {devices/lab_pin.sym} 1020 240 0 0 {name=l50 lab=pd}
T {load, density of mn5} 980 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 240 0 0 {name=MPS W=10 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1320 210 0 1 {name=l51 lab=psrc}
C {devices/lab_pin.sym} 1320 270 0 1 {name=l52 lab=ptail}
C {devices/lab_pin.sym} 1320 240 0 1 {name=l53 lab=psrc}
C {devices/lab_pin.sym} 1280 240 0 0 {name=l54 lab=we_hi}
T {tail switch, low state} 1240 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1560 240 0 0 {name=MPT W=80 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1580 210 0 1 {name=l55 lab=VDDA}
C {devices/lab_pin.sym} 1580 270 0 1 {name=l56 lab=psrc}
C {devices/lab_pin.sym} 1580 240 0 1 {name=l57 lab=VDDA}
C {devices/lab_pin.sym} 1540 240 0 0 {name=l58 lab=vbp}
T {tail, 20 uA from vbp} 1500 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1820 240 0 0 {name=MSA W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1840 210 0 1 {name=l59 lab=p1}
C {devices/lab_pin.sym} 1840 270 0 1 {name=l60 lab=gn}
C {devices/lab_pin.sym} 1840 240 0 1 {name=l61 lab=VSS}
C {devices/lab_pin.sym} 1800 240 0 0 {name=l62 lab=we_hi_b}
T {gain path, low state} 1760 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 480 0 0 {name=MSB W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 1 {name=l63 lab=vbn}
C {devices/lab_pin.sym} 20 510 0 1 {name=l64 lab=gn}
C {devices/lab_pin.sym} 20 480 0 1 {name=l65 lab=VSS}
C {devices/lab_pin.sym} -20 480 0 0 {name=l66 lab=we_hi}
T {sink bias, high state} -60 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 480 0 0 {name=MSC W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 280 450 0 1 {name=l67 lab=n1}
C {devices/lab_pin.sym} 280 510 0 1 {name=l68 lab=gp}
C {devices/lab_pin.sym} 280 480 0 1 {name=l69 lab=n1}
C {devices/lab_pin.sym} 240 480 0 0 {name=l70 lab=we_hi_b}
T {gain path, high state} 200 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 480 0 0 {name=MSD W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 540 450 0 1 {name=l71 lab=gp}
C {devices/lab_pin.sym} 540 510 0 1 {name=l72 lab=vbp}
C {devices/lab_pin.sym} 540 480 0 1 {name=l73 lab=gp}
C {devices/lab_pin.sym} 500 480 0 0 {name=l74 lab=we_hi}
T {source bias, low state} 460 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 480 0 0 {name=MP5 W=40 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 800 450 0 1 {name=l75 lab=VDDA}
C {devices/lab_pin.sym} 800 510 0 1 {name=l76 lab=drive}
C {devices/lab_pin.sym} 800 480 0 1 {name=l77 lab=VDDA}
C {devices/lab_pin.sym} 760 480 0 0 {name=l78 lab=gp}
T {10 uA from vbp or gain} 720 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 480 0 0 {name=MN5 W=32 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1060 450 0 1 {name=l79 lab=drive}
C {devices/lab_pin.sym} 1060 510 0 1 {name=l80 lab=VSS}
C {devices/lab_pin.sym} 1060 480 0 1 {name=l81 lab=VSS}
C {devices/lab_pin.sym} 1020 480 0 0 {name=l82 lab=gn}
T {20 uA from vbn or gain} 980 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 480 0 0 {name=RZH W=1 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 450 0 1 {name=l83 lab=drive}
C {devices/lab_pin.sym} 1300 510 0 1 {name=l84 lab=zh}
C {devices/lab_pin.sym} 1280 480 0 0 {name=l85 lab=VSS}
T {nulling zero} 1240 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 480 0 0 {name=CCH model=cap_mim_m3_1 W=64 L=64 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 450 0 1 {name=l86 lab=zh}
C {devices/lab_pin.sym} 1560 510 0 1 {name=l87 lab=n1}
T {miller 8.2 pF, high-state crossover} 1500 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1820 480 0 0 {name=RZL W=1 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1820 450 0 1 {name=l88 lab=drive}
C {devices/lab_pin.sym} 1820 510 0 1 {name=l89 lab=zl}
C {devices/lab_pin.sym} 1800 480 0 0 {name=l90 lab=VSS}
T {nulling zero} 1760 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 720 0 0 {name=CCL model=cap_mim_m3_1 W=55 L=55 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 690 0 1 {name=l91 lab=zl}
C {devices/lab_pin.sym} 0 750 0 1 {name=l92 lab=p1}
T {miller 6 pF, low-state crossover} -60 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 720 0 0 {name=MPX W=400 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 280 690 0 1 {name=l93 lab=VDDA}
C {devices/lab_pin.sym} 280 750 0 1 {name=l94 lab=x}
C {devices/lab_pin.sym} 280 720 0 1 {name=l95 lab=VDDA}
C {devices/lab_pin.sym} 240 720 0 0 {name=l96 lab=vbp}
T {x leg, 20 uA, area for match} 200 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 720 0 0 {name=MPZ W=400 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 540 690 0 1 {name=l97 lab=VDDA}
C {devices/lab_pin.sym} 540 750 0 1 {name=l98 lab=zc}
C {devices/lab_pin.sym} 540 720 0 1 {name=l99 lab=VDDA}
C {devices/lab_pin.sym} 500 720 0 0 {name=l100 lab=vbp}
T {z leg, copy of x leg} 460 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 720 0 0 {name=MPQ W=100 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 800 690 0 1 {name=l101 lab=zc}
C {devices/lab_pin.sym} 800 750 0 1 {name=l102 lab=z}
C {devices/lab_pin.sym} 800 720 0 1 {name=l103 lab=zc}
C {devices/lab_pin.sym} 760 720 0 0 {name=l104 lab=r}
T {cascode, holds zc at x} 720 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 720 0 0 {name=MPR W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1060 690 0 1 {name=l105 lab=x}
C {devices/lab_pin.sym} 1060 750 0 1 {name=l106 lab=r}
C {devices/lab_pin.sym} 1060 720 0 1 {name=l107 lab=x}
C {devices/lab_pin.sym} 1020 720 0 0 {name=l108 lab=r}
T {replica, density of mpq} 980 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 720 0 0 {name=MNR W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1320 690 0 1 {name=l109 lab=r}
C {devices/lab_pin.sym} 1320 750 0 1 {name=l110 lab=VSS}
C {devices/lab_pin.sym} 1320 720 0 1 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 1280 720 0 0 {name=l112 lab=vbn}
T {replica sink, 0.12 uA} 1240 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1560 720 0 0 {name=MNY W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1580 690 0 1 {name=l113 lab=z}
C {devices/lab_pin.sym} 1580 750 0 1 {name=l114 lab=VSS}
C {devices/lab_pin.sym} 1580 720 0 1 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 1540 720 0 0 {name=l116 lab=vbn}
T {returns replica current} 1500 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1820 720 0 0 {name=MPP W=200 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1840 690 0 1 {name=l117 lab=x}
C {devices/lab_pin.sym} 1840 750 0 1 {name=l118 lab=a}
C {devices/lab_pin.sym} 1840 720 0 1 {name=l119 lab=x}
C {devices/lab_pin.sym} 1800 720 0 0 {name=l120 lab=gate}
T {pass, gate reaches 0.2 V} 1760 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 960 0 0 {name=MM1 W=240 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 1 {name=l121 lab=b1}
C {devices/lab_pin.sym} 20 990 0 1 {name=l122 lab=VSS}
C {devices/lab_pin.sym} 20 960 0 1 {name=l123 lab=VSS}
C {devices/lab_pin.sym} -20 960 0 0 {name=l124 lab=a}
T {mirror input, under 1.1 V} -60 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 960 0 0 {name=MC1 W=40 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 280 930 0 1 {name=l125 lab=a}
C {devices/lab_pin.sym} 280 990 0 1 {name=l126 lab=b1}
C {devices/lab_pin.sym} 280 960 0 1 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 240 960 0 0 {name=l128 lab=vc}
T {cascode, equal vds} 200 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 960 0 0 {name=MM2 W=240 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 540 930 0 1 {name=l129 lab=b2}
C {devices/lab_pin.sym} 540 990 0 1 {name=l130 lab=VSS}
C {devices/lab_pin.sym} 540 960 0 1 {name=l131 lab=VSS}
C {devices/lab_pin.sym} 500 960 0 0 {name=l132 lab=a}
T {mirror output} 460 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 960 0 0 {name=MC2 W=40 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 800 930 0 1 {name=l133 lab=z}
C {devices/lab_pin.sym} 800 990 0 1 {name=l134 lab=b2}
C {devices/lab_pin.sym} 800 960 0 1 {name=l135 lab=VSS}
C {devices/lab_pin.sym} 760 960 0 0 {name=l136 lab=vc}
T {cascode, equal vds} 720 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 960 0 0 {name=MPC W=10 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1060 930 0 1 {name=l137 lab=VDDA}
C {devices/lab_pin.sym} 1060 990 0 1 {name=l138 lab=vc}
C {devices/lab_pin.sym} 1060 960 0 1 {name=l139 lab=VDDA}
C {devices/lab_pin.sym} 1020 960 0 0 {name=l140 lab=vbp}
T {cascode bias, 2.5 uA} 980 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 960 0 0 {name=MNC W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1320 930 0 1 {name=l141 lab=vc}
C {devices/lab_pin.sym} 1320 990 0 1 {name=l142 lab=VSS}
C {devices/lab_pin.sym} 1320 960 0 1 {name=l143 lab=VSS}
C {devices/lab_pin.sym} 1280 960 0 0 {name=l144 lab=vc}
T {cascode bias, vds near 0.3 V} 1240 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1560 960 0 0 {name=MF1 W=40 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1580 930 0 1 {name=l145 lab=fm}
C {devices/lab_pin.sym} 1580 990 0 1 {name=l146 lab=x}
C {devices/lab_pin.sym} 1580 960 0 1 {name=l147 lab=fm}
C {devices/lab_pin.sym} 1540 960 0 0 {name=l148 lab=we_on_b}
T {force, low ron} 1500 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1820 960 0 0 {name=MF2 W=40 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1840 930 0 1 {name=l149 lab=fm}
C {devices/lab_pin.sym} 1840 990 0 1 {name=l150 lab=we}
C {devices/lab_pin.sym} 1840 960 0 1 {name=l151 lab=fm}
C {devices/lab_pin.sym} 1800 960 0 0 {name=l152 lab=we_on_b}
T {force, blocks both ways} 1760 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1200 0 0 {name=MS1 W=20 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l153 lab=sm}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l154 lab=we}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l155 lab=sm}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l156 lab=we_on_b}
T {sense, no dc current} -60 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 1200 0 0 {name=MS2 W=20 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 280 1170 0 1 {name=l157 lab=sm}
C {devices/lab_pin.sym} 280 1230 0 1 {name=l158 lab=xs}
C {devices/lab_pin.sym} 280 1200 0 1 {name=l159 lab=sm}
C {devices/lab_pin.sym} 240 1200 0 0 {name=l160 lab=we_on_b}
T {sense, blocks both ways} 200 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 1200 0 0 {name=ML1 W=20 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 540 1170 0 1 {name=l161 lab=lm}
C {devices/lab_pin.sym} 540 1230 0 1 {name=l162 lab=x}
C {devices/lab_pin.sym} 540 1200 0 1 {name=l163 lab=lm}
C {devices/lab_pin.sym} 500 1200 0 0 {name=l164 lab=we_on}
T {local sense, cell open} 460 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 1200 0 0 {name=ML2 W=20 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 800 1170 0 1 {name=l165 lab=lm}
C {devices/lab_pin.sym} 800 1230 0 1 {name=l166 lab=xs}
C {devices/lab_pin.sym} 800 1200 0 1 {name=l167 lab=lm}
C {devices/lab_pin.sym} 760 1200 0 0 {name=l168 lab=we_on}
T {local sense, blocks both ways} 720 1270 0 0 0.2 0.2 {}
