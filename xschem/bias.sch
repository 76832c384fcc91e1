v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -160 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -300 -120 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 -80 0 0 {name=p3 lab=ibias}
C {devices/opin.sym} -300 -40 0 0 {name=p4 lab=vbn}
C {devices/opin.sym} -300 0 0 0 {name=p5 lab=vbp}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=M1 W=16 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=ibias}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 lab=ibias}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {diode, 10 uA at 0.625 uA/um} -40 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 0 0 0 {name=M2 W=16 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 380 0 0 0 {name=l5 lab=vbn}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l6 lab=vbp}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 lab=VSS}
T {mirror 1:1 into vbp diode} 360 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 0 0 0 {name=M3 W=40 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 780 0 0 0 {name=l9 lab=vbp}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l10 lab=VDDA}
C {devices/lab_pin.sym} 820 30 0 1 {name=l11 lab=vbp}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 lab=VDDA}
T {diode, 10 uA at 0.25 uA/um} 760 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=R1 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -30 0 1 {name=l13 lab=ibias}
C {devices/lab_pin.sym} 1200 30 0 1 {name=l14 lab=vbn}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l15 lab=VSS}
T {vbn filter, about 6 kOhm} 1160 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 0 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -30 0 1 {name=l16 lab=vbn}
C {devices/lab_pin.sym} 1600 30 0 1 {name=l17 lab=VSS}
T {vbn decoupling, 1.8 pF} 1560 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 0 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 -30 0 1 {name=l18 lab=VDDA}
C {devices/lab_pin.sym} 2000 30 0 1 {name=l19 lab=vbp}
T {vbp decoupling to VDDA, 1.8 pF} 1960 60 0 0 0.2 0.2 {}
