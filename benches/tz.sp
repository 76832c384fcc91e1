transimpedance of both WE states

* A known current is drawn from the WE pin in a slow transient, stepping
* through -10, -5, 0, +5 and +10 uA, 40 us a level, and OUT and the WE current
* are read at the end of each level; the cell's own faradaic current stays 0.
* A DC sweep of the whole core needs gmin stepping at most points, and at ss,
* 0 C one mismatch sample failed every homotopy at +10 uA in the low state; the
* transient fallback then charged the 2.6 uF double layer only partly and
* stopped on a false point with OUT at 0.04 V, where a direct operating point
* gives 0.375 V. A step of the cell's own current would instead settle with
* the control loop through Rsol and the double layer, about 60 us a time
* constant, so the current source sits at the pin, as in the calibration
* testbench, and only the readout chain has to settle.

.include include/core_fixture.sp
.param state=1 vcmd=2.2

Vbreak_ca ca_gate ca_sense 0
Vbreak_x x_gate x_drive 0
Vbreak_tz tz_gate tz_sense 0

* drawn from the WE pin: 0 for the first 20 us, then -10, -5, 0, +5 and
* +10 uA, 40 us each, with 1 us ramps
Istep we_cell 0 pwl(0 0 20u 0 21u -10u 60u -10u 61u -5u 100u -5u 101u 0 140u 0
+ 141u 5u 180u 5u 181u 10u 220u 10u)

.control
set num_threads=1
save out vwe_meter#branch
let out_hi = vector(5)
let iwe_hi = vector(5)
let out_lo = vector(5)
let iwe_lo = vector(5)
let drift = vector(10)
* the end of each level, 1 us before the next ramp
let tlevel = vector(5) * 40u + 59u

* high state at E = +0.5 V
tran 1u 220u
let k = 0
while k < 5
  let tread = tlevel[k]
  let tearly = tlevel[k] - 10u
  meas tran o_end find v(out) at=$&tread
  meas tran w_end find i(vwe_meter) at=$&tread
  meas tran o_early find v(out) at=$&tearly
  let out_hi[k] = o_end
  let iwe_hi[k] = w_end
  let drift[k] = abs(o_end - o_early)
  let k = k + 1
end

* low state at the same bias
alter vhi dc = 0
alter vcmd dc = 0.9
tran 1u 220u
let k = 0
while k < 5
  let tread = tlevel[k]
  let tearly = tlevel[k] - 10u
  meas tran o_end find v(out) at=$&tread
  meas tran w_end find i(vwe_meter) at=$&tread
  meas tran o_early find v(out) at=$&tearly
  let out_lo[k] = o_end
  let iwe_lo[k] = w_end
  let drift[k + 5] = abs(o_end - o_early)
  let k = k + 1
end

* each state: R_T from -5 and +5 uA, and the ends at -10 and +10 uA against
* the line through the 0 uA point with that slope, in % of 10 uA full scale
let rt_hi = -(out_hi[3] - out_hi[1]) / (iwe_hi[3] - iwe_hi[1])
let line = out_hi[2] - rt_hi * (iwe_hi - iwe_hi[2])
let ends = abs(out_hi - line) / rt_hi / 10u * 100
let end_hi_pct_fs = ends[0]
if ends[4] > ends[0]
  let end_hi_pct_fs = ends[4]
end
let rt_lo = -(out_lo[3] - out_lo[1]) / (iwe_lo[3] - iwe_lo[1])
let line = out_lo[2] - rt_lo * (iwe_lo - iwe_lo[2])
let ends = abs(out_lo - line) / rt_lo / 10u * 100
let end_lo_pct_fs = ends[0]
if ends[4] > ends[0]
  let end_lo_pct_fs = ends[4]
end

let rt_hi_kohm = rt_hi / 1e3
let out_hi_top_v = out_hi[0]
let out_hi_bottom_v = out_hi[4]
let rt_lo_kohm = rt_lo / 1e3
let out_lo_top_v = out_lo[0]
let out_lo_bottom_v = out_lo[4]
echo "rt_hi_kohm = $&rt_hi_kohm"
echo "end_hi_pct_fs = $&end_hi_pct_fs"
echo "out_hi_top_v = $&out_hi_top_v"
echo "out_hi_bottom_v = $&out_hi_bottom_v"
echo "rt_lo_kohm = $&rt_lo_kohm"
echo "end_lo_pct_fs = $&end_lo_pct_fs"
echo "out_lo_top_v = $&out_lo_top_v"
echo "out_lo_bottom_v = $&out_lo_bottom_v"

let end_pct_fs = end_lo_pct_fs
if end_hi_pct_fs > end_lo_pct_fs
  let end_pct_fs = end_hi_pct_fs
end
echo "end_pct_fs = $&end_pct_fs"
let match_pct = abs(rt_hi - rt_lo) / ((rt_hi + rt_lo) / 2) * 100
echo "match_pct = $&match_pct"
* OUT's largest move over the last 10 us of any level: the reading is settled
let settle_mv = maximum(drift) * 1e3
echo "settle_mv = $&settle_mv"
rusage time
.endc

.end
