level_up testbench

.csparam vdda_v = {vdd}
.csparam vddd_v = {vddd}

* VDDA first, then VDDD, then in toggles
Vdda1 vdda1 0 pwl(0 0 1u 0 11u {vdd})
Vddd1 vddd1 0 pwl(0 0 30u 0 40u {vddd})
Vin1 drive1 0 pwl(0 0 60u 0 60.01u {vddd} 80u {vddd} 80.01u 0)
Rin1 drive1 in1 1k
Xdut1 vdda1 vddd1 0 in1 out1 outb1 level_up
Cout1 out1 0 200f
Coutb1 outb1 0 200f

* VDDD first, then VDDA
Vdda2 vdda2 0 pwl(0 0 20u 0 30u {vdd})
Vddd2 vddd2 0 pwl(0 0 1u 0 11u {vddd})
Rin2 in2 0 1k
Xdut2 vdda2 vddd2 0 in2 out2 outb2 level_up
Cout2 out2 0 200f
Coutb2 outb2 0 200f

.control
set num_threads=1
save in1 out1 outb1 out2 outb2 vdda1#branch vddd1#branch vdda2#branch vin1#branch
tran 2n 100u

let half_a = vdda_v / 2
let half_d = vddd_v / 2

* safe state with VDDA alone
meas tran safe_out_v find v(out1) at=25u
meas tran safe_outb_v find v(outb1) at=25u
meas tran safe_out_max_v max v(out1) from=0 to=29u
meas tran safe_idda avg vdda1#branch from=20u to=29u

* in low, both supplies up
meas tran low_out_v find v(out1) at=55u
meas tran low_outb_v find v(outb1) at=55u
meas tran low_idda avg vdda1#branch from=50u to=59u
meas tran low_iddd avg vddd1#branch from=50u to=59u

* in high
meas tran high_out_v find v(out1) at=75u
meas tran high_outb_v find v(outb1) at=75u
meas tran high_idda avg vdda1#branch from=70u to=79u
meas tran high_iddd avg vddd1#branch from=70u to=79u
meas tran high_iin avg vin1#branch from=70u to=79u

* delays
meas tran t_out_rise trig v(in1) val=$&half_d rise=1 td=59u targ v(out1) val=$&half_a rise=1 td=59u
meas tran t_outb_fall trig v(in1) val=$&half_d rise=1 td=59u targ v(outb1) val=$&half_a fall=1 td=59u
meas tran t_out_fall trig v(in1) val=$&half_d fall=1 td=79u targ v(out1) val=$&half_a fall=1 td=79u
meas tran t_outb_rise trig v(in1) val=$&half_d fall=1 td=79u targ v(outb1) val=$&half_a rise=1 td=79u

* VDDD first
meas tran vdddfirst_out_v find v(out2) at=40u
meas tran vdddfirst_outb_v find v(outb2) at=40u
meas tran vdddfirst_out_max_v max v(out2) from=0 to=100u

let safe_iq_ua = -safe_idda * 1e6
let low_iq_ua = -(low_idda + low_iddd) * 1e6
let high_iq_ua = -(high_idda + high_iddd + high_iin) * 1e6
let tpd_out_rise_ns = t_out_rise * 1e9
let tpd_outb_fall_ns = t_outb_fall * 1e9
let tpd_out_fall_ns = t_out_fall * 1e9
let tpd_outb_rise_ns = t_outb_rise * 1e9
echo "safe_iq_ua = $&safe_iq_ua"
echo "low_iq_ua = $&low_iq_ua"
echo "high_iq_ua = $&high_iq_ua"
echo "tpd_out_rise_ns = $&tpd_out_rise_ns"
echo "tpd_outb_fall_ns = $&tpd_outb_fall_ns"
echo "tpd_out_fall_ns = $&tpd_out_fall_ns"
echo "tpd_outb_rise_ns = $&tpd_outb_rise_ns"
.endc
.end
