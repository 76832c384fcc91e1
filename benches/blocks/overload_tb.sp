overload block testbench

.csparam vdd_v = {vdd}
.csparam vddd_v = {vddd}

Vdd vdda 0 {vdd}
Vbias vbias 0 {vdd}
Vddd vddd 0 {vddd}

* bias lines
.include ../include/bias_lines.sp

* each watched node ramps slowly into the reach of a rail, one at a time, and steps back
Vce ce 0 pwl(0 1.5 5u 1.5 5.01u 0.4 25u 0 25.01u 1.5 30u 1.5 30.01u {vdd - 0.4} 50u {vdd} 50.01u 1.5)
Vout out 0 pwl(0 1.5 55u 1.5 55.01u 0.4 75u 0 75.01u 1.5 80u 1.5 80.01u {vdd - 0.4} 100u {vdd} 100.01u 1.5)
Vdrive drive 0 pwl(0 1.5 105u 1.5 105.01u {vdd - 0.4} 125u {vdd} 125.01u 1.5)

* logic input and wire
Cce_rail ce_rail 0 15f
Cx_limit x_limit 0 15f
Cout_rail out_rail 0 15f

Xdut vdda vddd 0 vbn vbp ce drive out ce_rail x_limit out_rail overload

.control
set num_threads=1
save ce out drive ce_rail x_limit out_rail vdd#branch vddd#branch vce#branch vout#branch vdrive#branch
let half = vddd_v / 2
set half = $&half
tran 20n 130u

* supply with every node mid-range, and what the sensors draw from the watched nodes
meas tran idda avg i(vdd) from=3u to=5u
meas tran iddd avg i(vddd) from=3u to=5u
let iq_ua = -idda * 1e6
let iddd_ua = abs(iddd) * 1e6
echo "iq_ua = $&iq_ua"
echo "iddd_ua = $&iddd_ua"
meas tran ice_idle max i(vce) from=3u to=5u
meas tran ice_low min i(vce) from=24u to=25u
meas tran ice_high max i(vce) from=49u to=50u
let load_ua = max(abs(ice_low), abs(ice_high)) * 1e6
echo "sensor_load_ua = $&load_ua"

* no output before the first ramp
meas tran quiet max v(ce_rail) from=1u to=5u
meas tran quiet_out max v(out_rail) from=1u to=5u
meas tran quiet_x max v(x_limit) from=1u to=5u
let quiet_mv = max(max(quiet, quiet_out), quiet_x) * 1e3
echo "quiet_mv = $&quiet_mv"

* trip points from the rail
meas tran ce_low find v(ce) when v(ce_rail)=$half rise=1
meas tran ce_high find v(ce) when v(ce_rail)=$half rise=2
meas tran out_low find v(out) when v(out_rail)=$half rise=1
meas tran out_high find v(out) when v(out_rail)=$half rise=2
meas tran drive_high find v(drive) when v(x_limit)=$half rise=1
let ce_low_mv = ce_low * 1e3
let ce_high_mv = (vdd_v - ce_high) * 1e3
let out_low_mv = out_low * 1e3
let out_high_mv = (vdd_v - out_high) * 1e3
let drive_high_mv = (vdd_v - drive_high) * 1e3
echo "ce_low_mv = $&ce_low_mv"
echo "ce_high_mv = $&ce_high_mv"
echo "out_low_mv = $&out_low_mv"
echo "out_high_mv = $&out_high_mv"
echo "drive_high_mv = $&drive_high_mv"

* response to a step back out of reach
meas tran ce_clear when v(ce_rail)=$half fall=1
let ce_clear_us = (ce_clear - 25.01u) * 1e6
echo "ce_clear_us = $&ce_clear_us"
rusage time
.endc

.end
