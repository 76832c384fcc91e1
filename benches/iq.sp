supply current after calibration, clock running

.include include/top_fixture.sp

Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Iibias 0 ibias 10u
Vweh weh_source 0 {vwe_hi}
Vwel wel_source 0 {vwe_lo}
Vvref ref_source 0 1.5
Vcmd cmd_source 0 2.2
Vclk clk_source 0 pulse(0 {vddd} 0.5u 10n 10n 490n 1u)
Vrst rst_source 0 pwl(0 0 5u 0 5.01u {vddd})
Vsel sel_source 0 {vddd}

.ic v(we)=2.7 v(we_cell)=2.7 v(xcell.dl)=2.2 v(re)=2.2 v(ce)=2.2

.control
set num_threads=1
save vdda#branch vddd#branch cal_done
tran 50n 60u
meas tran done_at when v(cal_done)=0.9 rise=1
meas tran ia avg i(vdda) from=50u to=58u
meas tran id avg i(vddd) from=50u to=58u
let iq_ua = -(ia + id) * 1e6
let ia_ua = -ia * 1e6
let id_ua = -id * 1e6
let done_us = done_at * 1e6
echo "cal_done_us = $&done_us"
echo "iq_ua = $&iq_ua"
echo "idda_ua = $&ia_ua"
echo "iddd_ua = $&id_ua"
let span_us = time[length(time) - 1] * 1e6
echo "span_us = $&span_us"
rusage time
.endc

.end
