v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -160 130 -160 {}
L 4 -130 160 130 160 {}
L 4 -130 -160 -130 160 {}
L 4 130 -160 130 160 {}
T {@symname} -40 -190 0 0 0.3 0.3 {}
T {@name} 135 -180 0 0 0.2 0.2 {}
B 5 -152.5 -142.5 -147.5 -137.5 {name=VDDA dir=inout}
L 4 -150 -140 -130 -140 {}
T {VDDA} -125 -144 0 0 0.2 0.2 {}
B 5 -152.5 -122.5 -147.5 -117.5 {name=VDDD dir=inout}
L 4 -150 -120 -130 -120 {}
T {VDDD} -125 -124 0 0 0.2 0.2 {}
B 5 -152.5 -102.5 -147.5 -97.5 {name=VSS dir=inout}
L 4 -150 -100 -130 -100 {}
T {VSS} -125 -104 0 0 0.2 0.2 {}
B 5 -152.5 -82.5 -147.5 -77.5 {name=vbn dir=in}
L 4 -150 -80 -130 -80 {}
T {vbn} -125 -84 0 0 0.2 0.2 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=vbp dir=in}
L 4 -150 -60 -130 -60 {}
T {vbp} -125 -64 0 0 0.2 0.2 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=inp dir=in}
L 4 -150 -40 -130 -40 {}
T {inp} -125 -44 0 0 0.2 0.2 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=inn dir=in}
L 4 -150 -20 -130 -20 {}
T {inn} -125 -24 0 0 0.2 0.2 {}
B 5 147.5 -142.5 152.5 -137.5 {name=out dir=out}
L 4 130 -140 150 -140 {}
T {out} 125 -144 0 1 0.2 0.2 {}
B 5 147.5 -122.5 152.5 -117.5 {name=en dir=in}
L 4 130 -120 150 -120 {}
T {en} 125 -124 0 1 0.2 0.2 {}
