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
C {devices/ipin.sym} -400 -240 0 0 {name=p5 lab=inp}
C {devices/ipin.sym} -400 -200 0 0 {name=p6 lab=inn}
C {devices/opin.sym} -400 -160 0 0 {name=p7 lab=out}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=M1 W=200 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=a1}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=tn}
C {devices/lab_pin.sym} 20 0 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l4 lab=inn}
T {nmos pair, sigma 0.6 mV} -60 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 0 0 0 {name=M2 W=200 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 280 -30 0 1 {name=l5 lab=a2}
C {devices/lab_pin.sym} 280 30 0 1 {name=l6 lab=tn}
C {devices/lab_pin.sym} 280 0 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 240 0 0 0 {name=l8 lab=inp}
T {nmos pair, sigma 0.6 mV} 200 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 0 0 0 {name=M3 W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l9 lab=tn}
C {devices/lab_pin.sym} 540 30 0 1 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 540 0 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 500 0 0 0 {name=l12 lab=vbn}
T {nmos tail, 5 uA from vbn} 460 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 0 0 0 {name=M4 W=200 L=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l13 lab=tp}
C {devices/lab_pin.sym} 800 30 0 1 {name=l14 lab=c1}
C {devices/lab_pin.sym} 800 0 0 1 {name=l15 lab=tp}
C {devices/lab_pin.sym} 760 0 0 0 {name=l16 lab=inn}
T {pmos pair, sigma 0.7 mV} 720 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 0 0 0 {name=M5 W=200 L=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l17 lab=tp}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l18 lab=c2}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l19 lab=tp}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l20 lab=inp}
T {pmos pair, sigma 0.7 mV} 980 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 0 0 0 {name=M6 W=20 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l21 lab=VDDA}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l22 lab=tp}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l23 lab=VDDA}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l24 lab=vbp}
T {pmos tail, 5 uA from vbp} 1240 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1560 0 0 0 {name=M7 W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1580 -30 0 1 {name=l25 lab=vtop}
C {devices/lab_pin.sym} 1580 30 0 1 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 1580 0 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l28 lab=vbn}
T {top diode feed, 5 uA} 1500 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 260 0 0 {name=M8 W=40 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l29 lab=rd}
C {devices/lab_pin.sym} 20 290 0 1 {name=l30 lab=vtop}
C {devices/lab_pin.sym} 20 260 0 1 {name=l31 lab=VDDA}
C {devices/lab_pin.sym} -20 260 0 0 {name=l32 lab=vtop}
T {top diode, degenerated as sources} -60 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 260 260 0 0 {name=R1 W=1 L=225 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 230 0 1 {name=l33 lab=VDDA}
C {devices/lab_pin.sym} 260 290 0 1 {name=l34 lab=rd}
C {devices/lab_pin.sym} 240 260 0 0 {name=l35 lab=VSS}
T {0.35 V at 5 uA} 200 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 260 0 0 {name=M9 W=60 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 540 230 0 1 {name=l36 lab=ra1}
C {devices/lab_pin.sym} 540 290 0 1 {name=l37 lab=a1}
C {devices/lab_pin.sym} 540 260 0 1 {name=l38 lab=VDDA}
C {devices/lab_pin.sym} 500 260 0 0 {name=l39 lab=vtop}
T {top source 7.5 uA, low gm} 460 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 780 260 0 0 {name=R2 W=1 L=150 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 230 0 1 {name=l40 lab=VDDA}
C {devices/lab_pin.sym} 780 290 0 1 {name=l41 lab=ra1}
C {devices/lab_pin.sym} 760 260 0 0 {name=l42 lab=VSS}
T {degeneration, 0.35 V} 720 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 260 0 0 {name=M10 W=60 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1060 230 0 1 {name=l43 lab=ra2}
C {devices/lab_pin.sym} 1060 290 0 1 {name=l44 lab=a2}
C {devices/lab_pin.sym} 1060 260 0 1 {name=l45 lab=VDDA}
C {devices/lab_pin.sym} 1020 260 0 0 {name=l46 lab=vtop}
T {top source 7.5 uA, low gm} 980 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 260 0 0 {name=R3 W=1 L=150 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 230 0 1 {name=l47 lab=VDDA}
C {devices/lab_pin.sym} 1300 290 0 1 {name=l48 lab=ra2}
C {devices/lab_pin.sym} 1280 260 0 0 {name=l49 lab=VSS}
T {degeneration, 0.35 V} 1240 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1560 260 0 0 {name=M11 W=20 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1580 230 0 1 {name=l50 lab=a1}
C {devices/lab_pin.sym} 1580 290 0 1 {name=l51 lab=g1}
C {devices/lab_pin.sym} 1580 260 0 1 {name=l52 lab=VDDA}
C {devices/lab_pin.sym} 1540 260 0 0 {name=l53 lab=vcp}
T {pmos cascode, 5 uA} 1500 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 520 0 0 {name=M12 W=20 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 1 {name=l54 lab=a2}
C {devices/lab_pin.sym} 20 550 0 1 {name=l55 lab=o1}
C {devices/lab_pin.sym} 20 520 0 1 {name=l56 lab=VDDA}
C {devices/lab_pin.sym} -20 520 0 0 {name=l57 lab=vcp}
T {pmos cascode, 5 uA} -60 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 520 0 0 {name=M13 W=20 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 280 490 0 1 {name=l58 lab=g1}
C {devices/lab_pin.sym} 280 550 0 1 {name=l59 lab=c1}
C {devices/lab_pin.sym} 280 520 0 1 {name=l60 lab=VSS}
C {devices/lab_pin.sym} 240 520 0 0 {name=l61 lab=vcn}
T {nmos cascode, 5 uA} 200 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 520 0 0 {name=M14 W=20 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 540 490 0 1 {name=l62 lab=o1}
C {devices/lab_pin.sym} 540 550 0 1 {name=l63 lab=c2}
C {devices/lab_pin.sym} 540 520 0 1 {name=l64 lab=VSS}
C {devices/lab_pin.sym} 500 520 0 0 {name=l65 lab=vcn}
T {nmos cascode, 5 uA} 460 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 520 0 0 {name=M15 W=40 L=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 800 490 0 1 {name=l66 lab=c1}
C {devices/lab_pin.sym} 800 550 0 1 {name=l67 lab=rb1}
C {devices/lab_pin.sym} 800 520 0 1 {name=l68 lab=VSS}
C {devices/lab_pin.sym} 760 520 0 0 {name=l69 lab=g1}
T {bottom mirror, long for matching} 720 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 520 0 0 {name=R4 W=1 L=125 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 490 0 1 {name=l70 lab=rb1}
C {devices/lab_pin.sym} 1040 550 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 1020 520 0 0 {name=l72 lab=VSS}
T {degeneration, 0.3 V} 980 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 520 0 0 {name=M16 W=40 L=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1320 490 0 1 {name=l73 lab=c2}
C {devices/lab_pin.sym} 1320 550 0 1 {name=l74 lab=rb2}
C {devices/lab_pin.sym} 1320 520 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 1280 520 0 0 {name=l76 lab=g1}
T {bottom mirror, long for matching} 1240 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1560 520 0 0 {name=R5 W=1 L=125 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1560 490 0 1 {name=l77 lab=rb2}
C {devices/lab_pin.sym} 1560 550 0 1 {name=l78 lab=VSS}
C {devices/lab_pin.sym} 1540 520 0 0 {name=l79 lab=VSS}
T {degeneration, 0.3 V} 1500 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 780 0 0 {name=M17 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 1 {name=l80 lab=vcp}
C {devices/lab_pin.sym} 20 810 0 1 {name=l81 lab=VSS}
C {devices/lab_pin.sym} 20 780 0 1 {name=l82 lab=VSS}
C {devices/lab_pin.sym} -20 780 0 0 {name=l83 lab=vbn}
T {vcp feed, 2.5 uA from vbn} -60 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 780 0 0 {name=M18 W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 280 750 0 1 {name=l84 lab=VDDA}
C {devices/lab_pin.sym} 280 810 0 1 {name=l85 lab=vcp}
C {devices/lab_pin.sym} 280 780 0 1 {name=l86 lab=VDDA}
C {devices/lab_pin.sym} 240 780 0 0 {name=l87 lab=vcp}
T {narrow diode, vcp 0.9 V} 200 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 780 0 0 {name=M19 W=10 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 540 750 0 1 {name=l88 lab=VDDA}
C {devices/lab_pin.sym} 540 810 0 1 {name=l89 lab=vcn}
C {devices/lab_pin.sym} 540 780 0 1 {name=l90 lab=VDDA}
C {devices/lab_pin.sym} 500 780 0 0 {name=l91 lab=vbp}
T {vcn feed, 2.5 uA from vbp} 460 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 780 0 0 {name=M20 W=1 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 800 750 0 1 {name=l92 lab=vcn}
C {devices/lab_pin.sym} 800 810 0 1 {name=l93 lab=VSS}
C {devices/lab_pin.sym} 800 780 0 1 {name=l94 lab=VSS}
C {devices/lab_pin.sym} 760 780 0 0 {name=l95 lab=vcn}
T {long diode, vcn 1.7 V} 720 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 780 0 0 {name=M21 W=60 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1060 750 0 1 {name=l96 lab=out}
C {devices/lab_pin.sym} 1060 810 0 1 {name=l97 lab=VSS}
C {devices/lab_pin.sym} 1060 780 0 1 {name=l98 lab=VSS}
C {devices/lab_pin.sym} 1020 780 0 0 {name=l99 lab=o1}
T {output sink, gm 0.5 mS} 980 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 780 0 0 {name=M22 W=200 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1320 750 0 1 {name=l100 lab=VDDA}
C {devices/lab_pin.sym} 1320 810 0 1 {name=l101 lab=out}
C {devices/lab_pin.sym} 1320 780 0 1 {name=l102 lab=VDDA}
C {devices/lab_pin.sym} 1280 780 0 0 {name=l103 lab=vbp}
T {output source, 50 uA} 1240 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1560 780 0 0 {name=R6 W=1 L=6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1560 750 0 1 {name=l104 lab=o1}
C {devices/lab_pin.sym} 1560 810 0 1 {name=l105 lab=cz}
C {devices/lab_pin.sym} 1540 780 0 0 {name=l106 lab=VSS}
T {zero nulling, about 2 kohm} 1500 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1040 0 0 {name=C1 model=cap_mim_m3_1 W=100 L=100 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1010 0 1 {name=l107 lab=cz}
C {devices/lab_pin.sym} 0 1070 0 1 {name=l108 lab=out}
T {miller, 20 pF} -60 1110 0 0 0.2 0.2 {}
