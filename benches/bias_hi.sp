bias window, WE high

.include include/core_fixture.sp
.param state=1 vcmd=1.2

Vbreak_ca ca_gate ca_sense 0
Vbreak_x x_gate x_drive 0
Vbreak_tz tz_gate tz_drive 0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
alter iset dc = 10u
save we re weh_source wel_source cmd_source vwe_meter#branch

* command from E = +1.5 V outward, in 10 mV steps, at both WE currents
dc Vcmd 1.2 0.1 -0.01
let ecmd = v(weh_source) - v(cmd_source)
let e = v(we) - v(re)
let iwe = i(vwe_meter)
wrdata plus.txt ecmd e iwe
alter iset dc = -10u
dc Vcmd 1.2 0.1 -0.01
let ecmd = v(weh_source) - v(cmd_source)
let e = v(we) - v(re)
let iwe = i(vwe_meter)
wrdata minus.txt ecmd e iwe
rusage time
.endc

.end
