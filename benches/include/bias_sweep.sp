* the bias window of one WE state, with the loops joined

Vbreak_ca ca_gate ca_sense 0
Vbreak_x x_gate x_drive 0
Vbreak_tz tz_gate tz_sense 0

.csparam start = {vcmd}
.csparam high = {state}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* E - Ecmd is read to a tenth of a millivolt on about 2 V
option reltol=1e-4
save we re ce vdda weh_source wel_source cmd_source vwe_meter#branch

* every dc point is a cold start with gmin stepping under the sign-off's compatibility mode, so the reach comes
* from one operating point and a quasi-static ramp of the command, first at +10 uA and then at -10 uA.
* the double layer is set to zero, which leaves the cell's dc equivalent, so the loops track within a microsecond.
alter @c.xcell.cdl[capacitance] = 0

* the operating point is solved at zero cell current, because at +10 uA gmin and source stepping failed on
* mismatch samples at ss_cold (one found WE at 0.23 V). the current then rises to +10 uA before the first ramp.
* each ramp covers 0.3 V at 1 V/ms, then 0.3 V across the window's end at 0.2 V/ms. half that rate moved the
* reach by under 0.1 mV at tt and ff_cold, and so did half the time step at tt.
let direction = 2 * high - 1
let near = start - direction * 0.30
let stop = start - direction * 0.60
let first = 50u
let first_near = first + 0.3m
let first_end = first + 1.8m
let flip = first_end + 5u
let flipped = first_end + 10u
let back = first_end + 60u
let second = first_end + 100u
let second_near = second + 0.3m
let second_end = second + 1.8m
alter @vcmd[pwl] = [ 0 $&start $&first $&start $&first_near $&near $&first_end $&stop $&back $&start $&second $&start $&second_near $&near $&second_end $&stop ]
alter @iset[pwl] = [ 0 0 10u 10u $&flip 10u $&flipped -10u $&second_end -10u ]
tran 20u $&second_end

* ecmd against the selected WE level at its source
let level = high * v(weh_source) + (1 - high) * v(wel_source)
let ecmd = level - v(cmd_source)
let bias = v(we) - v(re)
let iwe = i(vwe_meter)
let re_pin = v(re)
let ce_pin = v(ce)
let supply = v(vdda)
let pass = (time ge first) * (time le first_end) + 2 * (time ge second)
wrdata sweep.txt ecmd bias iwe re_pin ce_pin supply pass
rusage time
.endc
