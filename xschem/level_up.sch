v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -160 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -300 -120 0 0 {name=p2 lab=VDDD}
C {devices/iopin.sym} -300 -80 0 0 {name=p3 lab=VSS}
C {devices/ipin.sym} -300 -40 0 0 {name=p4 lab=in}
C {devices/opin.sym} -300 0 0 0 {name=p5 lab=out}
C {devices/opin.sym} -300 40 0 0 {name=p6 lab=out_b}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=M1 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=in}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 lab=set_b}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {pull-down, beats M3} -40 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 0 0 0 {name=M2 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 380 0 0 0 {name=l5 lab=VDDD}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l6 lab=set}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 lab=in}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 lab=VSS}
T {source-driven by in, beats M4} 360 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 0 0 0 {name=M3 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 780 0 0 0 {name=l9 lab=set}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l10 lab=VDDA}
C {devices/lab_pin.sym} 820 30 0 1 {name=l11 lab=set_b}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 lab=VDDA}
T {weak latch load} 760 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 0 0 0 {name=M4 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l13 lab=set_b}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l14 lab=VDDA}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l15 lab=set}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l16 lab=VDDA}
T {weak latch load} 1160 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 0 0 0 {name=M5 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l17 lab=VDDD}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l18 lab=VDDA}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l19 lab=vddd_off}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l20 lab=VDDA}
T {weak, sub-uA with VDDD up} 1560 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 0 0 0 {name=M6 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l21 lab=VDDD}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l22 lab=vddd_off}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l24 lab=VSS}
T {overrides M5 from VDDD 0.9 V} 1960 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 300 0 0 {name=M7 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -20 300 0 0 {name=l25 lab=vddd_off}
C {devices/lab_pin.sym} 20 270 0 1 {name=l26 lab=set}
C {devices/lab_pin.sym} 20 330 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 20 300 0 1 {name=l28 lab=VSS}
T {holds safe state while VDDD is off} -40 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 300 0 0 {name=M8 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 380 300 0 0 {name=l29 lab=set_b}
C {devices/lab_pin.sym} 420 270 0 1 {name=l30 lab=VDDA}
C {devices/lab_pin.sym} 420 330 0 1 {name=l31 lab=out}
C {devices/lab_pin.sym} 420 300 0 1 {name=l32 lab=VDDA}
T {output, 200 fF in ns} 360 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 300 0 0 {name=M9 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 780 300 0 0 {name=l33 lab=set_b}
C {devices/lab_pin.sym} 820 270 0 1 {name=l34 lab=out}
C {devices/lab_pin.sym} 820 330 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 820 300 0 1 {name=l36 lab=VSS}
T {output, 200 fF in ns} 760 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 300 0 0 {name=M10 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l37 lab=set}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l38 lab=VDDA}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l39 lab=out_b}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l40 lab=VDDA}
T {output, 200 fF in ns} 1160 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 300 0 0 {name=M11 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l41 lab=set}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l42 lab=out_b}
C {devices/lab_pin.sym} 1620 330 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 1620 300 0 1 {name=l44 lab=VSS}
T {output, 200 fF in ns} 1560 360 0 0 0.2 0.2 {}
