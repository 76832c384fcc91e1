transimpedance of both WE states

.include include/core_fixture.sp
.param state=1 vcmd=2.2

Vbreak_ca ca_gate ca_sense 0
Vbreak_x x_gate x_drive 0
Vbreak_tz tz_gate tz_sense 0

.control
set num_threads=1
save out vwe_meter#branch

* high state at E = +0.5 V
dc Iset -10u 10u 5u
let iwe = i(vwe_meter)
let rt = -(v(out)[3] - v(out)[1]) / (iwe[3] - iwe[1])
let rt_hi_kohm = rt / 1e3
let line = v(out)[2] - rt * (iwe - iwe[2])
let ends = abs(v(out) - line) / rt / 10u * 100
let end_hi_pct_fs = ends[0]
if ends[4] > ends[0]
  let end_hi_pct_fs = ends[4]
end
let out_hi_top_v = v(out)[0]
let out_hi_bottom_v = v(out)[4]
echo "rt_hi_kohm = $&rt_hi_kohm"
echo "end_hi_pct_fs = $&end_hi_pct_fs"
echo "out_hi_top_v = $&out_hi_top_v"
echo "out_hi_bottom_v = $&out_hi_bottom_v"
set rt_hi = $&rt
set end_hi = $&end_hi_pct_fs

* low state at the same bias
alter vhi dc = 0
alter vcmd dc = 0.9
dc Iset -10u 10u 5u
let iwe = i(vwe_meter)
let rt = -(v(out)[3] - v(out)[1]) / (iwe[3] - iwe[1])
let rt_lo_kohm = rt / 1e3
let line = v(out)[2] - rt * (iwe - iwe[2])
let ends = abs(v(out) - line) / rt / 10u * 100
let end_lo_pct_fs = ends[0]
if ends[4] > ends[0]
  let end_lo_pct_fs = ends[4]
end
let out_lo_top_v = v(out)[0]
let out_lo_bottom_v = v(out)[4]
echo "rt_lo_kohm = $&rt_lo_kohm"
echo "end_lo_pct_fs = $&end_lo_pct_fs"
echo "out_lo_top_v = $&out_lo_top_v"
echo "out_lo_bottom_v = $&out_lo_bottom_v"

let end_pct_fs = end_lo_pct_fs
if $end_hi > end_lo_pct_fs
  let end_pct_fs = $end_hi
end
echo "end_pct_fs = $&end_pct_fs"
let match_pct = abs($rt_hi - rt) / (($rt_hi + rt) / 2) * 100
echo "match_pct = $&match_pct"
rusage time
.endc

.end
