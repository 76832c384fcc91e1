v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -90 130 -90 {}
L 4 -130 90 130 90 {}
L 4 -130 -90 -130 90 {}
L 4 130 -90 130 90 {}
T {@symname} -40 -120 0 0 0.3 0.3 {}
T {@name} 135 -110 0 0 0.2 0.2 {}
B 5 -152.5 -72.5 -147.5 -67.5 {name=VDDA dir=inout}
L 4 -150 -70 -130 -70 {}
T {VDDA} -125 -74 0 0 0.2 0.2 {}
B 5 -152.5 -52.5 -147.5 -47.5 {name=VDDD dir=inout}
L 4 -150 -50 -130 -50 {}
T {VDDD} -125 -54 0 0 0.2 0.2 {}
B 5 -152.5 -32.5 -147.5 -27.5 {name=VSS dir=inout}
L 4 -150 -30 -130 -30 {}
T {VSS} -125 -34 0 0 0.2 0.2 {}
B 5 -152.5 -12.5 -147.5 -7.5 {name=vbn dir=in}
L 4 -150 -10 -130 -10 {}
T {vbn} -125 -14 0 0 0.2 0.2 {}
B 5 -152.5 7.5 -147.5 12.5 {name=vbp dir=in}
L 4 -150 10 -130 10 {}
T {vbp} -125 6 0 0 0.2 0.2 {}
B 5 -152.5 27.5 -147.5 32.5 {name=ce dir=in}
L 4 -150 30 -130 30 {}
T {ce} -125 26 0 0 0.2 0.2 {}
B 5 -152.5 47.5 -147.5 52.5 {name=drive dir=in}
L 4 -150 50 -130 50 {}
T {drive} -125 46 0 0 0.2 0.2 {}
B 5 -152.5 67.5 -147.5 72.5 {name=out dir=in}
L 4 -150 70 -130 70 {}
T {out} -125 66 0 0 0.2 0.2 {}
B 5 147.5 -72.5 152.5 -67.5 {name=ce_rail dir=out}
L 4 130 -70 150 -70 {}
T {ce_rail} 125 -74 0 1 0.2 0.2 {}
B 5 147.5 -52.5 152.5 -47.5 {name=x_limit dir=out}
L 4 130 -50 150 -50 {}
T {x_limit} 125 -54 0 1 0.2 0.2 {}
B 5 147.5 -32.5 152.5 -27.5 {name=out_rail dir=out}
L 4 130 -30 150 -30 {}
T {out_rail} 125 -34 0 1 0.2 0.2 {}
