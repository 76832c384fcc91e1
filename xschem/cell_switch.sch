v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -160 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -300 -120 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -300 -80 0 0 {name=p3 lab=ca_out}
C {devices/iopin.sym} -300 -40 0 0 {name=p4 lab=ce}
C {devices/iopin.sym} -300 0 0 0 {name=p5 lab=ca_inn}
C {devices/iopin.sym} -300 40 0 0 {name=p6 lab=re}
C {devices/ipin.sym} -300 80 0 0 {name=p7 lab=ce_on}
C {devices/ipin.sym} -300 120 0 0 {name=p8 lab=ce_on_b}
C {devices/ipin.sym} -300 160 0 0 {name=p9 lab=re_on}
C {devices/ipin.sym} -300 200 0 0 {name=p10 lab=re_on_b}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=M1 W=20 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=ce_on}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 lab=ce}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=ca_out}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {ce switch, low end} -40 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 0 0 0 {name=M2 W=40 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 380 0 0 0 {name=l5 lab=ce_on_b}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l6 lab=ca_out}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 lab=ce}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 lab=VDDA}
T {ce switch, high end} 360 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 0 0 0 {name=M3 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 780 0 0 0 {name=l9 lab=re_on}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l10 lab=ca_inn}
C {devices/lab_pin.sym} 820 30 0 1 {name=l11 lab=re}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 lab=VSS}
T {re sense, gate load only} 760 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 0 0 0 {name=M4 W=8 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l13 lab=re_on_b}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l14 lab=re}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l15 lab=ca_inn}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l16 lab=VDDA}
T {re sense, gate load only} 1160 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 0 0 0 {name=M5 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l17 lab=re_on_b}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l18 lab=ca_inn}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l19 lab=ca_out}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l20 lab=VSS}
T {park, gate load only} 1560 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 0 0 0 {name=M6 W=8 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l21 lab=re_on}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l22 lab=ca_out}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l23 lab=ca_inn}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l24 lab=VDDA}
T {park, gate load only} 1960 60 0 0 0.2 0.2 {}
