whole potentiostat from power-up, both WE states

.include include/top_fixture.sp

.param ru=100 ifar=3u

* VDDA first, with bias and levels, then VDDD: the worse order
Vdda vdda 0 pwl(0 0 1u {vdd})
Iibias 0 ibias pwl(0 0 1u 10u)
Vweh weh_source 0 pwl(0 0 1u {vwe_hi})
Vwel wel_source 0 pwl(0 0 1u {vwe_lo})
Vvref ref_source 0 pwl(0 0 1u 1.5)
Vddd vddd 0 pwl(0 0 3u 0 4u {vddd})
Vrst rst_source 0 pwl(0 0 15u 0 15.01u {vddd})

* E = +0.8 V in the high state; the host moves the command by VWEL - VWEH with WE_SEL
Vcmd cmd_source 0 pwl(0 0 1u 1.9 2.1m 1.9 2.10001m 0.6)
Vsel sel_source 0 pwl(0 {vddd} 2.1m {vddd} 2.10001m 0)

* clock runs only while the logic has work, so that the 2 ms waits take long steps
Vclk_start clk_burst 0 pulse(0 {vddd} 12.5u 10n 10n 490n 1u 50)
Vclk_change clk_source clk_burst pulse(0 {vddd} 2.1005m 10n 10n 490n 1u 20)

* known 5 uA drawn from the WE pin in the high state, for the transimpedance
Iinj we_cell 0 pwl(0 0 2.06m 0 2.06001m 5u 2.08m 5u 2.08001m 0)

* double layer charged to the first command
.ic v(we)=2.7 v(we_cell)=2.7 v(xcell.dl)=1.9 v(re)=1.9 v(ce)=1.9

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save out vref vwe_meter#branch @iinj[current] we_sel weh_source wel_source cmd_source
+ clk rst_n cal_done re ce we
tran 100n 4.13m
let iwe = i(vwe_meter)
let iinj = @iinj[current]
let wesel = v(we_sel)
let rst = v(rst_n)
let done = v(cal_done)
let level = v(wel_source) + (v(weh_source) - v(wel_source)) * (v(we_sel) gt 0.9)
let iexp = (level - v(cmd_source)) / 1meg + 3u
wrdata system.txt out vref iwe iinj iexp wesel rst done
let span_us = time[length(time) - 1] * 1e6
echo "span_us = $&span_us"
rusage time
.endc

.end
