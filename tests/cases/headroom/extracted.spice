* conveyor, extracted by Magic
.subckt conveyor VDDA VSS z we we_on_b
X0 nd xs ntail VSS sky130_fd_pr__nfet_g5v0d10v5 ad=2.9 pd=20.29 as=5.8 ps=40.58 w=40 l=4
X1 ntail xs nd VSS sky130_fd_pr__nfet_g5v0d10v5 ad=5.8 pd=40.58 as=2.9 ps=20.29 w=40 l=4
X2 VDDA nd nd VDDA sky130_fd_pr__pfet_g5v0d10v5 ad=4.35 pd=30.58 as=2.175 ps=15.29 w=30 l=6
X3 nd nd VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 ad=2.175 pd=15.29 as=4.35 ps=30.58 w=30 l=6
X4 z qz zc zc sky130_fd_pr__pfet_g5v0d10v5 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X5 zc qz z zc sky130_fd_pr__pfet_g5v0d10v5 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X6 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=5.8 pd=40.58 as=234.32001 ps=1.64674k w=20 l=12
X7 we we_on_b sm sm sky130_fd_pr__pfet_g5v0d10v5 ad=2.9 pd=20.29 as=5.8 ps=40.58 w=20 l=0.5
X8 zh drive VSS sky130_fd_pr__res_high_po_1p41 l=66.7
.ends
