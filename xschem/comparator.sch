v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=VDDD}
C {devices/iopin.sym} -400 -320 0 0 {name=p3 lab=VSS}
C {devices/ipin.sym} -400 -280 0 0 {name=p4 lab=vbn}
C {devices/ipin.sym} -400 -240 0 0 {name=p5 lab=vbp}
C {devices/ipin.sym} -400 -200 0 0 {name=p6 lab=inp}
C {devices/ipin.sym} -400 -160 0 0 {name=p7 lab=inn}
C {devices/opin.sym} -400 -120 0 0 {name=p8 lab=out}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=M1 W=50 L=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=inp}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 lab=pre_n}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=tail1}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {input pair, sigma 0.7 mV} -40 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 0 0 0 {name=M2 W=50 L=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 380 0 0 0 {name=l5 lab=inn}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l6 lab=pre_p}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 lab=tail1}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 lab=VSS}
T {input pair, sigma 0.7 mV} 360 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 0 0 0 {name=M3 W=14 L=14 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 780 0 0 0 {name=l9 lab=pre_n}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l10 lab=VDDA}
C {devices/lab_pin.sym} 820 30 0 1 {name=l11 lab=pre_n}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 lab=VDDA}
T {diode load, gain about 4} 760 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 0 0 0 {name=M4 W=14 L=14 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l13 lab=pre_p}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l14 lab=VDDA}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l15 lab=pre_p}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l16 lab=VDDA}
T {diode load, gain about 4} 1160 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 0 0 0 {name=M5 W=16 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l17 lab=vbn}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l18 lab=tail1}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l20 lab=VSS}
T {tail, 10 uA from vbn} 1560 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 0 0 0 {name=M6 W=20 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l21 lab=pre_n}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l22 lab=fold}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l23 lab=tail2}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l24 lab=VSS}
T {second pair, offset over gain} 1960 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 0 0 0 {name=M7 W=20 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l25 lab=pre_p}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l26 lab=gain}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l27 lab=tail2}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l28 lab=VSS}
T {second pair, offset over gain} 2360 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 0 0 0 {name=M8 W=8 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l29 lab=fold}
C {devices/lab_pin.sym} 2820 -30 0 1 {name=l30 lab=VDDA}
C {devices/lab_pin.sym} 2820 30 0 1 {name=l31 lab=fold}
C {devices/lab_pin.sym} 2820 0 0 1 {name=l32 lab=VDDA}
T {mirror, low gm for offset} 2760 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 260 0 0 {name=M9 W=8 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -20 260 0 0 {name=l33 lab=fold}
C {devices/lab_pin.sym} 20 230 0 1 {name=l34 lab=VDDA}
C {devices/lab_pin.sym} 20 290 0 1 {name=l35 lab=gain}
C {devices/lab_pin.sym} 20 260 0 1 {name=l36 lab=VDDA}
T {mirror, low gm for offset} -40 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 260 0 0 {name=M10 W=16 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 380 260 0 0 {name=l37 lab=vbn}
C {devices/lab_pin.sym} 420 230 0 1 {name=l38 lab=tail2}
C {devices/lab_pin.sym} 420 290 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 420 260 0 1 {name=l40 lab=VSS}
T {tail, 10 uA from vbn} 360 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 260 0 0 {name=M11 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 780 260 0 0 {name=l41 lab=gain}
C {devices/lab_pin.sym} 820 230 0 1 {name=l42 lab=VDDA}
C {devices/lab_pin.sym} 820 290 0 1 {name=l43 lab=swing}
C {devices/lab_pin.sym} 820 260 0 1 {name=l44 lab=VDDA}
T {small gate keeps gain node fast} 760 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 260 0 0 {name=M12 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l45 lab=vbn}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l46 lab=swing}
C {devices/lab_pin.sym} 1220 290 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1220 260 0 1 {name=l48 lab=VSS}
T {pull-down, 2.5 uA} 1160 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 260 0 0 {name=M13 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1580 260 0 0 {name=l49 lab=swing}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l50 lab=out_b}
C {devices/lab_pin.sym} 1620 290 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 1620 260 0 1 {name=l52 lab=VSS}
T {VDDD inverter, rail input} 1560 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 260 0 0 {name=M14 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1980 260 0 0 {name=l53 lab=swing}
C {devices/lab_pin.sym} 2020 230 0 1 {name=l54 lab=VDDD}
C {devices/lab_pin.sym} 2020 290 0 1 {name=l55 lab=out_b}
C {devices/lab_pin.sym} 2020 260 0 1 {name=l56 lab=VDDD}
T {VDDD inverter, rail input} 1960 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 260 0 0 {name=M15 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2380 260 0 0 {name=l57 lab=out_b}
C {devices/lab_pin.sym} 2420 230 0 1 {name=l58 lab=out}
C {devices/lab_pin.sym} 2420 290 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 2420 260 0 1 {name=l60 lab=VSS}
T {output inverter} 2360 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 260 0 0 {name=M16 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2780 260 0 0 {name=l61 lab=out_b}
C {devices/lab_pin.sym} 2820 230 0 1 {name=l62 lab=VDDD}
C {devices/lab_pin.sym} 2820 290 0 1 {name=l63 lab=out}
C {devices/lab_pin.sym} 2820 260 0 1 {name=l64 lab=VDDD}
T {output inverter} 2760 320 0 0 0.2 0.2 {}
