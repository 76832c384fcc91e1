v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -500 -560 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -500 -520 0 0 {name=p2 lab=VDDD}
C {devices/iopin.sym} -500 -480 0 0 {name=p3 lab=VSS}
C {devices/ipin.sym} -500 -440 0 0 {name=p4 lab=vbn}
C {devices/ipin.sym} -500 -400 0 0 {name=p5 lab=vbp}
C {devices/ipin.sym} -500 -360 0 0 {name=p6 lab=inp}
C {devices/ipin.sym} -500 -320 0 0 {name=p7 lab=inn}
C {devices/opin.sym} -500 -280 0 0 {name=p8 lab=out}
C {devices/ipin.sym} -500 -240 0 0 {name=p9 lab=en}
T {bias filter} -360 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} -300 -100 0 0 {name=RB W=0.35 L=215 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -300 -130 0 0 {name=l1 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} -320 -100 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 -20 0 0 {name=CB model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -200 10 0 1 {name=l3 sig_type=std_logic lab=VSS}
N -300 -70 -300 -50 {}
N -300 -50 -200 -50 {}
N -200 -50 -140 -50 {}
C {devices/lab_pin.sym} -140 -50 0 1 {name=l4 sig_type=std_logic lab=vbn_f}
T {about 200k, 2 pF: comparator kicks stay off vbn} -380 -60 0 0 0.2 0.2 {}
T {input pair, diode loads} 0 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -380 0 0 {name=M3 W=14 L=14 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 280 -380 0 1 {name=M4 W=14 L=14 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -200 0 0 {name=M1 W=50 L=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 280 -200 0 1 {name=M2 W=50 L=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 120 -40 0 0 {name=M5 W=16 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 20 -410 20 -480 {}
C {devices/lab_pin.sym} 20 -380 0 1 {name=l5 sig_type=std_logic lab=VDDA}
N 260 -410 260 -480 {}
C {devices/lab_pin.sym} 260 -380 0 0 {name=l6 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 20 -480 0 0 {name=l7 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 260 -480 0 1 {name=l8 sig_type=std_logic lab=VDDA}
N 20 -350 20 -300 {}
N 20 -300 20 -230 {}
N -20 -380 -20 -300 {}
N -20 -300 20 -300 {}
N 260 -350 260 -300 {}
N 260 -300 260 -230 {}
N 300 -380 300 -300 {}
N 300 -300 260 -300 {}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l9 sig_type=std_logic lab=pre_n}
C {devices/lab_pin.sym} 260 -300 0 1 {name=l10 sig_type=std_logic lab=pre_p}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 260 -200 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l13 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 300 -200 0 1 {name=l14 sig_type=std_logic lab=inn}
N 20 -170 20 -120 {}
N 20 -120 140 -120 {}
N 260 -170 260 -120 {}
N 260 -120 140 -120 {}
N 140 -120 140 -70 {}
C {devices/lab_pin.sym} 140 -120 0 1 {name=l15 sig_type=std_logic lab=tail1}
C {devices/lab_pin.sym} 100 -40 0 0 {name=l16 sig_type=std_logic lab=vbn_f}
C {devices/lab_pin.sym} 140 -40 0 1 {name=l17 sig_type=std_logic lab=VSS}
N 140 -10 140 160 {}
C {devices/lab_pin.sym} 140 160 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {sigma 0.7 mV} -60 -150 0 0 0.2 0.2 {}
T {sigma 0.7 mV} 300 -150 0 0 0.2 0.2 {}
T {gain about 4} -60 -330 0 0 0.2 0.2 {}
T {gain about 4} 300 -330 0 0 0.2 0.2 {}
T {tail, 10 uA} 160 0 0 0 0.2 0.2 {}
T {second pair, mirror load} 520 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 560 -380 0 0 {name=M8 W=8 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 -380 0 1 {name=M9 W=8 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 -200 0 0 {name=M6 W=20 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 -200 0 1 {name=M7 W=20 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 680 -60 0 0 {name=M10 W=16 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 680 60 0 0 {name=MEN W=16 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 580 -410 580 -480 {}
C {devices/lab_pin.sym} 580 -380 0 1 {name=l19 sig_type=std_logic lab=VDDA}
N 820 -410 820 -480 {}
C {devices/lab_pin.sym} 820 -380 0 0 {name=l20 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 580 -480 0 0 {name=l21 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 820 -480 0 1 {name=l22 sig_type=std_logic lab=VDDA}
N 580 -350 580 -300 {}
N 580 -300 580 -230 {}
N 540 -380 540 -300 {}
N 540 -300 580 -300 {}
N 820 -350 820 -300 {}
N 820 -300 820 -230 {}
N 860 -380 860 -300 {}
N 860 -300 860 -330 {}
N 860 -330 700 -330 {}
N 700 -330 700 -300 {}
N 700 -300 580 -300 {}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l23 sig_type=std_logic lab=fold}
C {devices/lab_pin.sym} 820 -300 0 1 {name=l24 sig_type=std_logic lab=gain}
C {devices/lab_pin.sym} 540 -200 0 0 {name=l25 sig_type=std_logic lab=pre_n}
C {devices/lab_pin.sym} 860 -200 0 1 {name=l26 sig_type=std_logic lab=pre_p}
C {devices/lab_pin.sym} 580 -200 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l28 sig_type=std_logic lab=VSS}
N 580 -170 580 -140 {}
N 580 -140 700 -140 {}
N 820 -170 820 -140 {}
N 820 -140 700 -140 {}
N 700 -140 700 -90 {}
C {devices/lab_pin.sym} 700 -140 0 1 {name=l29 sig_type=std_logic lab=tail2}
C {devices/lab_pin.sym} 660 -60 0 0 {name=l30 sig_type=std_logic lab=vbn_f}
C {devices/lab_pin.sym} 700 -60 0 1 {name=l31 sig_type=std_logic lab=VSS}
N 700 -30 700 30 {}
C {devices/lab_pin.sym} 700 0 0 1 {name=l32 sig_type=std_logic lab=tail2s}
C {devices/lab_pin.sym} 660 60 0 0 {name=l33 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 700 60 0 1 {name=l34 sig_type=std_logic lab=VSS}
N 700 90 700 160 {}
C {devices/lab_pin.sym} 700 160 0 1 {name=l35 sig_type=std_logic lab=VSS}
T {offset over gain} 500 -150 0 0 0.2 0.2 {}
T {offset over gain} 860 -150 0 0 0.2 0.2 {}
T {low gm for offset} 500 -330 0 0 0.2 0.2 {}
T {tail, 10 uA} 720 -20 0 0 0.2 0.2 {}
T {off while the cell is closed} 720 100 0 0 0.2 0.2 {}
T {rail swing} 1020 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1060 -380 0 0 {name=M11 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1060 -200 0 0 {name=M12 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 1080 -410 1080 -480 {}
C {devices/lab_pin.sym} 1080 -480 0 1 {name=l36 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1080 -380 0 1 {name=l37 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1040 -380 0 0 {name=l38 sig_type=std_logic lab=gain}
N 1080 -350 1080 -300 {}
N 1080 -300 1080 -230 {}
C {devices/lab_pin.sym} 1080 -300 0 1 {name=l39 sig_type=std_logic lab=swing}
C {devices/lab_pin.sym} 1040 -200 0 0 {name=l40 sig_type=std_logic lab=vbn_f}
C {devices/lab_pin.sym} 1080 -200 0 1 {name=l41 sig_type=std_logic lab=VSS}
N 1080 -170 1080 160 {}
C {devices/lab_pin.sym} 1080 160 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {small gate keeps gain fast} 1100 -420 0 0 0.2 0.2 {}
T {pull-down 2.5 uA, low when off} 1100 -160 0 0 0.2 0.2 {}
T {output on VDDD} 1260 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 -380 0 0 {name=M14 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 -200 0 0 {name=M13 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 -380 0 0 {name=M16 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 -200 0 0 {name=M15 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 1320 -410 1320 -480 {}
C {devices/lab_pin.sym} 1320 -480 0 1 {name=l43 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 1320 -380 0 1 {name=l44 sig_type=std_logic lab=VDDD}
N 1320 -350 1320 -300 {}
N 1320 -300 1320 -230 {}
C {devices/lab_pin.sym} 1320 -300 0 1 {name=l45 sig_type=std_logic lab=out_b}
N 1280 -380 1280 -300 {}
N 1280 -300 1280 -200 {}
C {devices/lab_pin.sym} 1280 -300 0 0 {name=l46 sig_type=std_logic lab=swing}
C {devices/lab_pin.sym} 1320 -200 0 1 {name=l47 sig_type=std_logic lab=VSS}
N 1320 -170 1320 160 {}
C {devices/lab_pin.sym} 1320 160 0 1 {name=l48 sig_type=std_logic lab=VSS}
N 1520 -410 1520 -480 {}
C {devices/lab_pin.sym} 1520 -480 0 1 {name=l49 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 1520 -380 0 1 {name=l50 sig_type=std_logic lab=VDDD}
N 1520 -350 1520 -300 {}
N 1520 -300 1520 -230 {}
C {devices/lab_pin.sym} 1520 -300 0 1 {name=l51 sig_type=std_logic lab=out}
N 1480 -380 1480 -300 {}
N 1480 -300 1480 -200 {}
C {devices/lab_pin.sym} 1480 -300 0 0 {name=l52 sig_type=std_logic lab=out_b}
C {devices/lab_pin.sym} 1520 -200 0 1 {name=l53 sig_type=std_logic lab=VSS}
N 1520 -170 1520 160 {}
C {devices/lab_pin.sym} 1520 160 0 1 {name=l54 sig_type=std_logic lab=VSS}
T {rail input} 1340 -420 0 0 0.2 0.2 {}
