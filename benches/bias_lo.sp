bias window, WE low

.include include/core_fixture.sp
.param state=0 vcmd=2.55

Vbreak_ca ca_gate ca_sense 0
Vbreak_x x_gate x_drive 0
Vbreak_tz tz_gate tz_sense 0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
alter iset dc = 10u
save we re weh_source wel_source cmd_source vwe_meter#branch

* command from E = -1.15 V outward, in 10 mV steps, at both WE currents
dc Vcmd 2.55 2.85 0.01
let ecmd = v(wel_source) - v(cmd_source)
let bias = v(we) - v(re)
let iwe = i(vwe_meter)
wrdata plus.txt ecmd bias iwe
alter iset dc = -10u
dc Vcmd 2.55 2.85 0.01
let ecmd = v(wel_source) - v(cmd_source)
let bias = v(we) - v(re)
let iwe = i(vwe_meter)
wrdata minus.txt ecmd bias iwe
rusage time
.endc

.end
