v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -400 -560 0 0 {name=p2 lab=VDDD}
C {devices/iopin.sym} -400 -520 0 0 {name=p3 lab=VSS}
C {devices/ipin.sym} -400 -480 0 0 {name=p4 lab=vbn}
C {devices/ipin.sym} -400 -440 0 0 {name=p5 lab=vbp}
C {devices/ipin.sym} -400 -400 0 0 {name=p6 lab=ce}
C {devices/ipin.sym} -400 -360 0 0 {name=p7 lab=drive}
C {devices/ipin.sym} -400 -320 0 0 {name=p8 lab=out}
C {devices/opin.sym} -400 -280 0 0 {name=p9 lab=ce_rail}
C {devices/opin.sym} -400 -240 0 0 {name=p10 lab=x_limit}
C {devices/opin.sym} -400 -200 0 0 {name=p11 lab=out_rail}
T {rail references} -60 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -300 0 0 {name=MPL W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l1 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l2 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l3 sig_type=std_logic lab=VDDA}
T {1 uA, a tenth of the vbp diode} -40 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -200 0 0 {name=MNL W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l4 sig_type=std_logic lab=ref_lo}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l5 sig_type=std_logic lab=VSS}
T {replica, size of the vss sensors} -40 -150 0 0 0.2 0.2 {}
N 20 -270 20 -250 {}
N 20 -250 20 -230 {}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l6 sig_type=std_logic lab=g_lo}
N -20 -200 -20 -230 {}
N -20 -230 20 -230 {}
C {sky130_fd_pr/res_high_po.sym} 20 -60 0 0 {name=RL W=0.69 L=325 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l7 sig_type=std_logic lab=ref_lo}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 0 -60 0 0 {name=l9 sig_type=std_logic lab=VSS}
T {150 kOhm, ref_lo at 0.15 V} -20 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 320 -320 0 0 {name=RH W=0.69 L=325 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 -350 0 1 {name=l10 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 320 -290 0 1 {name=l11 sig_type=std_logic lab=ref_hi}
C {devices/lab_pin.sym} 300 -320 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {150 kOhm, ref_hi 0.15 V below VDDA} 280 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -180 0 0 {name=MPH W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 -210 0 1 {name=l13 sig_type=std_logic lab=ref_hi}
C {devices/lab_pin.sym} 320 -180 0 1 {name=l14 sig_type=std_logic lab=VDDA}
T {replica, size of the vdda sensors} 260 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -80 0 0 {name=MNH W=1.6 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 280 -80 0 0 {name=l15 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 320 -50 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 -80 0 1 {name=l17 sig_type=std_logic lab=VSS}
T {1 uA, a tenth of the vbn diode} 260 -30 0 0 0.2 0.2 {}
N 320 -150 320 -130 {}
N 320 -130 320 -110 {}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l18 sig_type=std_logic lab=g_hi}
N 280 -180 280 -150 {}
N 280 -150 320 -150 {}
T {vss-side sensors} 640 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -300 0 0 {name=MPSCEL W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l19 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 720 -330 0 1 {name=l20 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 720 -300 0 1 {name=l21 sig_type=std_logic lab=VDDA}
T {half the replica current} 660 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 -200 0 0 {name=MNCEL W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l22 sig_type=std_logic lab=g_lo}
C {devices/lab_pin.sym} 720 -170 0 1 {name=l23 sig_type=std_logic lab=ce}
C {devices/lab_pin.sym} 720 -200 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {source on ce, size of MNL} 660 -150 0 0 0.2 0.2 {}
N 720 -270 720 -250 {}
N 720 -250 720 -230 {}
C {devices/lab_pin.sym} 720 -250 0 1 {name=l25 sig_type=std_logic lab=ce_low_b}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -300 0 0 {name=MPSOUTL W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l26 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1020 -330 0 1 {name=l27 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1020 -300 0 1 {name=l28 sig_type=std_logic lab=VDDA}
T {half the replica current} 960 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 -200 0 0 {name=MNOUTL W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l29 sig_type=std_logic lab=g_lo}
C {devices/lab_pin.sym} 1020 -170 0 1 {name=l30 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1020 -200 0 1 {name=l31 sig_type=std_logic lab=VSS}
T {source on out, size of MNL} 960 -150 0 0 0.2 0.2 {}
N 1020 -270 1020 -250 {}
N 1020 -250 1020 -230 {}
C {devices/lab_pin.sym} 1020 -250 0 1 {name=l32 sig_type=std_logic lab=out_low_b}
T {vdda-side sensors} 1240 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 -300 0 0 {name=MPCEH W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -300 0 0 {name=l33 sig_type=std_logic lab=g_hi}
C {devices/lab_pin.sym} 1320 -330 0 1 {name=l34 sig_type=std_logic lab=ce}
C {devices/lab_pin.sym} 1320 -300 0 1 {name=l35 sig_type=std_logic lab=VDDA}
T {source on ce, size of MPH} 1260 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 -200 0 0 {name=MNSCEH W=0.8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -200 0 0 {name=l36 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1320 -170 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 -200 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {half the replica current} 1260 -150 0 0 0.2 0.2 {}
N 1320 -270 1320 -250 {}
N 1320 -250 1320 -230 {}
C {devices/lab_pin.sym} 1320 -250 0 1 {name=l39 sig_type=std_logic lab=ce_high}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 -300 0 0 {name=MPOUTH W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=l40 sig_type=std_logic lab=g_hi}
C {devices/lab_pin.sym} 1620 -330 0 1 {name=l41 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1620 -300 0 1 {name=l42 sig_type=std_logic lab=VDDA}
T {source on out, size of MPH} 1560 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 -200 0 0 {name=MNSOUTH W=0.8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l43 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1620 -170 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 -200 0 1 {name=l45 sig_type=std_logic lab=VSS}
T {half the replica current} 1560 -150 0 0 0.2 0.2 {}
N 1620 -270 1620 -250 {}
N 1620 -250 1620 -230 {}
C {devices/lab_pin.sym} 1620 -250 0 1 {name=l46 sig_type=std_logic lab=out_high}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1900 -300 0 0 {name=MPDRIVEH W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1880 -300 0 0 {name=l47 sig_type=std_logic lab=g_hi}
C {devices/lab_pin.sym} 1920 -330 0 1 {name=l48 sig_type=std_logic lab=drive}
C {devices/lab_pin.sym} 1920 -300 0 1 {name=l49 sig_type=std_logic lab=VDDA}
T {source on drive, size of MPH} 1860 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1900 -200 0 0 {name=MNSDRIVEH W=0.8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1880 -200 0 0 {name=l50 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1920 -170 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1920 -200 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {half the replica current} 1860 -150 0 0 0.2 0.2 {}
N 1920 -270 1920 -250 {}
N 1920 -250 1920 -230 {}
C {devices/lab_pin.sym} 1920 -250 0 1 {name=l53 sig_type=std_logic lab=drive_high}
T {vddd outputs} 2140 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 -300 0 0 {name=MPCEI W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -330 0 1 {name=l54 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 2220 -300 0 1 {name=l55 sig_type=std_logic lab=VDDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 -200 0 0 {name=MNCEI W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -170 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 -200 0 1 {name=l57 sig_type=std_logic lab=VSS}
N 2180 -300 2180 -250 {}
N 2180 -250 2180 -200 {}
C {devices/lab_pin.sym} 2180 -250 0 0 {name=l58 sig_type=std_logic lab=ce_high}
N 2220 -270 2220 -250 {}
N 2220 -250 2220 -230 {}
C {devices/lab_pin.sym} 2220 -250 0 1 {name=l59 sig_type=std_logic lab=ce_high_b}
T {vdda-level input} 2160 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2500 -300 0 0 {name=MPCEA W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -330 0 1 {name=l60 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 2520 -300 0 1 {name=l61 sig_type=std_logic lab=VDDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2620 -300 0 0 {name=MPCEB W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2640 -330 0 1 {name=l62 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 2640 -300 0 1 {name=l63 sig_type=std_logic lab=VDDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2500 -200 0 0 {name=MNCEA W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -200 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2500 -100 0 0 {name=MNCEB W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -70 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2520 -100 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2480 -300 0 0 {name=l67 sig_type=std_logic lab=ce_low_b}
C {devices/lab_pin.sym} 2480 -200 0 0 {name=l68 sig_type=std_logic lab=ce_low_b}
C {devices/lab_pin.sym} 2600 -300 0 0 {name=l69 sig_type=std_logic lab=ce_high_b}
C {devices/lab_pin.sym} 2480 -100 0 0 {name=l70 sig_type=std_logic lab=ce_high_b}
N 2520 -270 2520 -250 {}
N 2520 -250 2520 -230 {}
C {devices/lab_pin.sym} 2520 -250 0 1 {name=l71 sig_type=std_logic lab=ce_rail}
N 2640 -270 2640 -250 {}
N 2640 -250 2520 -250 {}
N 2520 -170 2520 -130 {}
T {either ce sensor} 2460 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2900 -300 0 0 {name=MPOUTI W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2920 -330 0 1 {name=l72 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 2920 -300 0 1 {name=l73 sig_type=std_logic lab=VDDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2900 -200 0 0 {name=MNOUTI W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2920 -170 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2920 -200 0 1 {name=l75 sig_type=std_logic lab=VSS}
N 2880 -300 2880 -250 {}
N 2880 -250 2880 -200 {}
C {devices/lab_pin.sym} 2880 -250 0 0 {name=l76 sig_type=std_logic lab=out_high}
N 2920 -270 2920 -250 {}
N 2920 -250 2920 -230 {}
C {devices/lab_pin.sym} 2920 -250 0 1 {name=l77 sig_type=std_logic lab=out_high_b}
T {vdda-level input} 2860 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3200 -300 0 0 {name=MPOUTA W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3220 -330 0 1 {name=l78 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 3220 -300 0 1 {name=l79 sig_type=std_logic lab=VDDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3320 -300 0 0 {name=MPOUTB W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3340 -330 0 1 {name=l80 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 3340 -300 0 1 {name=l81 sig_type=std_logic lab=VDDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3200 -200 0 0 {name=MNOUTA W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3220 -200 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3200 -100 0 0 {name=MNOUTB W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3220 -70 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3220 -100 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3180 -300 0 0 {name=l85 sig_type=std_logic lab=out_low_b}
C {devices/lab_pin.sym} 3180 -200 0 0 {name=l86 sig_type=std_logic lab=out_low_b}
C {devices/lab_pin.sym} 3300 -300 0 0 {name=l87 sig_type=std_logic lab=out_high_b}
C {devices/lab_pin.sym} 3180 -100 0 0 {name=l88 sig_type=std_logic lab=out_high_b}
N 3220 -270 3220 -250 {}
N 3220 -250 3220 -230 {}
C {devices/lab_pin.sym} 3220 -250 0 1 {name=l89 sig_type=std_logic lab=out_rail}
N 3340 -270 3340 -250 {}
N 3340 -250 3220 -250 {}
N 3220 -170 3220 -130 {}
T {either out sensor} 3160 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3600 -300 0 0 {name=MPXI W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3620 -330 0 1 {name=l90 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 3620 -300 0 1 {name=l91 sig_type=std_logic lab=VDDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3600 -200 0 0 {name=MNXI W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3620 -170 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3620 -200 0 1 {name=l93 sig_type=std_logic lab=VSS}
N 3580 -300 3580 -250 {}
N 3580 -250 3580 -200 {}
C {devices/lab_pin.sym} 3580 -250 0 0 {name=l94 sig_type=std_logic lab=drive_high}
N 3620 -270 3620 -250 {}
N 3620 -250 3620 -230 {}
C {devices/lab_pin.sym} 3620 -250 0 1 {name=l95 sig_type=std_logic lab=drive_low}
T {vdda-level input} 3560 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3900 -300 0 0 {name=MPXO W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3920 -330 0 1 {name=l96 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 3920 -300 0 1 {name=l97 sig_type=std_logic lab=VDDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3900 -200 0 0 {name=MNXO W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3920 -170 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3920 -200 0 1 {name=l99 sig_type=std_logic lab=VSS}
N 3880 -300 3880 -250 {}
N 3880 -250 3880 -200 {}
C {devices/lab_pin.sym} 3880 -250 0 0 {name=l100 sig_type=std_logic lab=drive_low}
N 3920 -270 3920 -250 {}
N 3920 -250 3920 -230 {}
C {devices/lab_pin.sym} 3920 -250 0 1 {name=l101 sig_type=std_logic lab=x_limit}
T {output stage} 3860 -150 0 0 0.2 0.2 {}
