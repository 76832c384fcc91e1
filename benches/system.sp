whole potentiostat from power-up, both WE states

.csparam vddd_v = {vddd}

.include include/top_fixture.sp

.param ru=100 ifar=3u

* VDDA first, with bias and levels, then VDDD: the worse order
Vdda vdda 0 pwl(0 0 1u {vdd})
Iibias 0 ibias pwl(0 0 1u 10u)
Vweh weh_source 0 pwl(0 0 1u {vwe_hi})
Vwel wel_source 0 pwl(0 0 1u {vwe_lo})
Vvref ref_source 0 pwl(0 0 1u 1.5)
Vddd vddd 0 pwl(0 0 3u 0 4u {vddd})

* reset is held until the trim DAC's reference has settled, which takes about 30 us from VDDA
Vrst rst_source 0 pwl(0 0 81u 0 81.01u {vddd})

* E = +0.8 V in the high state. The host moves the command by VWEL - VWEH 3.5 us after WE_SEL,
* once CAL_DONE has fallen on the edge that opens the cell.
Vcmd cmd_source 0 pwl(0 0 1u 1.9 2.3635m 1.9 2.36351m 0.6)
Vsel sel_source 0 pwl(0 {vddd} 2.36m {vddd} 2.36001m 0)

* clock runs only while the logic has work, so that the 2 ms waits take long steps
Vclk_start clk_burst 0 pulse(0 {vddd} 77.5u 10n 10n 490n 1u 50)
Vclk_change clk_source clk_burst pulse(0 {vddd} 2.3605m 10n 10n 490n 1u 20)

* known 5 uA drawn from the WE pin in the high state, for the transimpedance
Iinj we_cell 0 pwl(0 0 2.32m 0 2.32001m 5u 2.34m 5u 2.34001m 0)

* double layer charged to the first command
.ic v(we)=2.7 v(we_cell)=2.7 v(xcell.dl)=1.9 v(re)=1.9 v(ce)=1.9

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save out vref vwe_meter#branch @iinj[current] we_sel weh_source wel_source cmd_source
+ clk rst_n cal_done re ce we xdut.we_hi xdut.half xdut.t0 xdut.t1 xdut.t2 xdut.t3 xdut.t4 xdut.t5
tran 100n 4.58m 0 10u

* CAL_DONE at the moment the command crosses its midpoint, 1 if it was still high
meas tran cmd_move when v(cmd_source)=1.25 fall=1
meas tran done_at_move find v(cal_done) at=cmd_move
let cmd_moved_closed = done_at_move gt vddd_v / 2
echo "cmd_moved_closed = $&cmd_moved_closed"
let iwe = i(vwe_meter)
let iinj = @iinj[current]
let wesel = v(we_sel)
let rst = v(rst_n)
let done = v(cal_done)
let hi = v(xdut.we_hi)
let half = v(xdut.half)
let t0 = v(xdut.t0)
let t1 = v(xdut.t1)
let t2 = v(xdut.t2)
let t3 = v(xdut.t3)
let t4 = v(xdut.t4)
let t5 = v(xdut.t5)
let level = v(wel_source) + (v(weh_source) - v(wel_source)) * (v(we_sel) gt 0.9)
let iexp = (level - v(cmd_source)) / 1meg + 3u
wrdata system.txt out vref iwe iinj iexp wesel rst done hi half t0 t1 t2 t3 t4 t5 re ce
let span_us = time[length(time) - 1] * 1e6
echo "span_us = $&span_us"
rusage time
.endc

.end
