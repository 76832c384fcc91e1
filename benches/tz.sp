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
* the end of each level, 1 us before the next ramp, and 10 us earlier
let tlevel = vector(5) * 40u + 59u
let outs = vector(5)
let iwes = vector(5)
let drift = vector(10)
let rt_all = vector(2)
let end_all = vector(2)
let top_all = vector(2)
let bottom_all = vector(2)

* high state at E = +0.5 V, then the low state at the same bias
foreach side 0 1
  if $side = 1
    alter vhi dc = 0
    alter vcmd dc = 0.9
  end
  tran 1u 220u
  let k = 0
  while k < 5
    let tread = tlevel[k]
    let tearly = tlevel[k] - 10u
    meas tran o_end find v(out) at=$&tread
    meas tran w_end find i(vwe_meter) at=$&tread
    meas tran o_early find v(out) at=$&tearly
    let outs[k] = o_end
    let iwes[k] = w_end
    let drift[k + 5 * $side] = abs(o_end - o_early)
    let k = k + 1
  end

  * R_T from -5 and +5 uA, and the ends at -10 and +10 uA against the line
  * through the 0 uA point with that slope, in % of 10 uA full scale
  let rt = -(outs[3] - outs[1]) / (iwes[3] - iwes[1])
  let line = outs[2] - rt * (iwes - iwes[2])
  let ends = abs(outs - line) / rt / 10u * 100
  let rt_all[$side] = rt
  let end_all[$side] = ends[0]
  if ends[4] > ends[0]
    let end_all[$side] = ends[4]
  end
  let top_all[$side] = outs[0]
  let bottom_all[$side] = outs[4]
end

let rt_hi_kohm = rt_all[0] / 1e3
let end_hi_pct_fs = end_all[0]
let out_hi_top_v = top_all[0]
let out_hi_bottom_v = bottom_all[0]
let rt_lo_kohm = rt_all[1] / 1e3
let end_lo_pct_fs = end_all[1]
let out_lo_top_v = top_all[1]
let out_lo_bottom_v = bottom_all[1]
echo "rt_hi_kohm = $&rt_hi_kohm"
echo "end_hi_pct_fs = $&end_hi_pct_fs"
echo "out_hi_top_v = $&out_hi_top_v"
echo "out_hi_bottom_v = $&out_hi_bottom_v"
echo "rt_lo_kohm = $&rt_lo_kohm"
echo "end_lo_pct_fs = $&end_lo_pct_fs"
echo "out_lo_top_v = $&out_lo_top_v"
echo "out_lo_bottom_v = $&out_lo_bottom_v"

let end_pct_fs = maximum(end_all)
echo "end_pct_fs = $&end_pct_fs"
let match_pct = abs(rt_all[0] - rt_all[1]) / mean(rt_all) * 100
echo "match_pct = $&match_pct"
* OUT's largest move over the last 10 us of any level: the reading is settled
let settle_mv = maximum(drift) * 1e3
echo "settle_mv = $&settle_mv"
rusage time
.endc

.end
