bias cell testbench

Vdda vdda 0 {vdd}
Iref 0 ibias 10u
Rref ibias 0 10meg
Cref ibias 0 1p

Xdut vdda 0 ibias vbn vbp bias

* sample mirrors at the interface sizes
Xn4 dn vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
Vn dmid dn 0
Vnd dmid 0 1.5
Vdda_probe vprobe 0 {vdd}
Xp8 dp vbp vprobe vprobe sky130_fd_pr__pfet_g5v0d10v5 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625
Vp dp pmid 0
Vpd pmid 0 1.5

.control
set num_threads=1
save vbn vbp vdda vdda#branch vn#branch vp#branch
op
let i_vdda_ua = -vdda#branch * 1e6
let i_n4_ua = vn#branch * 1e6
let i_p8_ua = vp#branch * 1e6
let vbn_v = v(vbn)
let vsg_p_v = v(vdda) - v(vbp)
echo "vbn_v = $&vbn_v"
echo "vsg_p_v = $&vsg_p_v"
echo "i_vdda_ua = $&i_vdda_ua"
echo "i_n4_ua = $&i_n4_ua"
echo "i_p8_ua = $&i_p8_ua"
.endc
.end
