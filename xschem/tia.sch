v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=vbn}
C {devices/ipin.sym} -400 -280 0 0 {name=p4 lab=vbp}
C {devices/ipin.sym} -400 -240 0 0 {name=p5 lab=vref}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=inn}
C {devices/opin.sym} -400 -160 0 0 {name=p7 lab=out}
C {devices/iopin.sym} -400 -120 0 0 {name=p8 lab=gate}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=M1 W=20 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=d1}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=tail}
C {devices/lab_pin.sym} 20 0 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l4 lab=gate}
T {input pair, offset against gm} -60 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 0 0 0 {name=M2 W=20 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 280 -30 0 1 {name=l5 lab=drive}
C {devices/lab_pin.sym} 280 30 0 1 {name=l6 lab=tail}
C {devices/lab_pin.sym} 280 0 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 240 0 0 0 {name=l8 lab=vref}
T {input pair, offset against gm} 200 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 0 0 0 {name=M3 W=20 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l9 lab=VDDA}
C {devices/lab_pin.sym} 540 30 0 1 {name=l10 lab=d1}
C {devices/lab_pin.sym} 540 0 0 1 {name=l11 lab=VDDA}
C {devices/lab_pin.sym} 500 0 0 0 {name=l12 lab=d1}
T {mirror load, 0.5 uA/um} 460 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 0 0 0 {name=M4 W=20 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l13 lab=VDDA}
C {devices/lab_pin.sym} 800 30 0 1 {name=l14 lab=drive}
C {devices/lab_pin.sym} 800 0 0 1 {name=l15 lab=VDDA}
C {devices/lab_pin.sym} 760 0 0 0 {name=l16 lab=d1}
T {mirror load, 0.5 uA/um} 720 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 0 0 0 {name=M5 W=32 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l17 lab=tail}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l20 lab=vbn}
T {tail, 20 uA from vbn} 980 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 0 0 0 {name=M6 W=100 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l21 lab=VDDA}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l22 lab=out}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l23 lab=VDDA}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l24 lab=drive}
T {second stage, load density} 1240 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1560 0 0 0 {name=M7 W=80 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1580 -30 0 1 {name=l25 lab=out}
C {devices/lab_pin.sym} 1580 30 0 1 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 1580 0 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l28 lab=vbn}
T {output sink, 50 uA} 1500 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1820 0 0 0 {name=R1 W=1 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l29 lab=drive}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l30 lab=cz}
C {devices/lab_pin.sym} 1800 0 0 0 {name=l31 lab=VSS}
T {zero nulling, above 1/gm6} 1760 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 260 0 0 {name=C1 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 230 0 1 {name=l32 lab=cz}
C {devices/lab_pin.sym} 0 290 0 1 {name=l33 lab=out}
T {miller, sets crossover} -60 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 260 260 0 0 {name=R2 W=1 L=312 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 230 0 1 {name=l34 lab=out}
C {devices/lab_pin.sym} 260 290 0 1 {name=l35 lab=inn}
C {devices/lab_pin.sym} 240 260 0 0 {name=l36 lab=VSS}
T {feedback, 100 kohm} 200 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 260 0 0 {name=C2 model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 230 0 1 {name=l37 lab=inn}
C {devices/lab_pin.sym} 520 290 0 1 {name=l38 lab=out}
T {feedback, rf cf settling} 460 330 0 0 0.2 0.2 {}
