comparator block testbench

.csparam vddd_v = {vddd}

Vdd vdda 0 {vdd}
Vbias vbias 0 {vdd}
Vddd vddd 0 {vddd}

* bias lines
.include ../include/bias_lines.sp

* tia output, the steps ride on the measured trip point
* out of 20 mV to 0.5, 3 and 0.1 mV of overdrive, each way
Vcm level 0 1.5
Vstep drive level dc 0 pwl(0 -20m 1u -20m 1.01u 0.5m 3u 0.5m 3.01u 20m 4u 20m 4.01u -0.5m
+ 6u -0.5m 6.01u -20m 7u -20m 7.01u 3m 9u 3m 9.01u 20m 10u 20m 10.01u -3m
+ 12u -3m 12.01u -20m 13u -20m 13.01u 0.1m 18u 0.1m 18.01u 20m 19u 20m 19.01u -0.1m 24u -0.1m)
Rinp drive inp 1k

* vref
Vref ref 0 1.5
Rref ref inn 1k

Cout out 0 10f

Xdut vdda vddd 0 vbn vbp inp inn out vdda comparator

.control
set num_threads=1
save all
let half = vddd_v / 2
set half = $&half
let idda = vector(2)
let iddd = vector(2)

* supply in both decided states
alter vstep dc = -20m
op
let idda[0] = -i(Vdd)
let iddd[0] = -i(Vddd)
alter vstep dc = 20m
op
let idda[1] = -i(Vdd)
let iddd[1] = -i(Vddd)
let iq_ua = vecmax(idda) * 1e6
let iddd_ua = vecmax(abs(iddd)) * 1e6
echo "iq_ua = $&iq_ua"
echo "iddd_ua = $&iddd_ua"

* offset
alter vstep dc = 0
dc vcm 1.49 1.51 5u
meas dc trip when v(out)=$half
let offset_mv = (trip - 1.5) * 1e3
echo "offset_mv = $&offset_mv"
set trip = $&trip

* offset sigma from the kit's vth0 mismatch, 8.2 (nfet) and 12 (pfet) mV um per device,
* over the areas of M1/M2, M3/M4, M6/M7 and M8/M9. M8 runs at the density of M3, so the
* second mirror is referred through the measured first-stage gain twice.
let stage1 = deriv(v(xdut.pre_p) - v(xdut.pre_n))
meas dc gain1 find stage1 at=$trip
let pair1 = 11.6 / sqrt(50 * 6)
let load1 = 17 / sqrt(14 * 14) / gain1
let pair2 = 11.6 / sqrt(20 * 4) / gain1
let load2 = 17 / sqrt(8 * 8) / gain1 / gain1
let sigma_mv = sqrt(pair1^2 + load1^2 + pair2^2 + load2^2)
echo "sigma_mv = $&sigma_mv"

* decision times
alter vcm dc = $trip
tran 2n 24u
meas tran rise05 when v(out)=$half rise=1 td=1u
meas tran fall05 when v(out)=$half fall=1 td=4u
meas tran rise3 when v(out)=$half rise=1 td=7u
meas tran fall3 when v(out)=$half fall=1 td=10u
meas tran rise01 when v(out)=$half rise=1 td=13u
meas tran fall01 when v(out)=$half fall=1 td=19u
let t_rise_us = (rise05 - 1.01u) * 1e6
let t_fall_us = (fall05 - 4.01u) * 1e6
let t_rise_3mv_us = (rise3 - 7.01u) * 1e6
let t_fall_3mv_us = (fall3 - 10.01u) * 1e6
let t_rise_01mv_us = (rise01 - 13.01u) * 1e6
let t_fall_01mv_us = (fall01 - 19.01u) * 1e6
echo "t_rise_us = $&t_rise_us"
echo "t_fall_us = $&t_fall_us"
echo "t_rise_3mv_us = $&t_rise_3mv_us"
echo "t_fall_3mv_us = $&t_fall_3mv_us"
echo "t_rise_01mv_us = $&t_rise_01mv_us"
echo "t_fall_01mv_us = $&t_fall_01mv_us"

* whole output range of the tia
dc vcm 0.35 2.65 10m
meas dc out_at_036_v find v(out) at=0.36
meas dc out_at_264_v find v(out) at=2.64
meas dc out_at_145_v find v(out) at=1.45
meas dc out_at_155_v find v(out) at=1.55
.endc

.end
