start-up calibration and residual offset in both WE states

.include include/top_fixture.sp

* supplies, bias and levels up before the reset release
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Iibias 0 ibias 10u
Vweh weh_source 0 {vwe_hi}
Vwel wel_source 0 {vwe_lo}
Vvref ref_source 0 1.5

* E = +0.5 V in the high state, then in the low state with the command moved by VWEL - VWEH
Vcmd cmd_source 0 pwl(0 2.2 70u 2.2 70.01u 0.9)
Vclk clk_source 0 pulse(0 {vddd} 0.5u 10n 10n 490n 1u)
Vrst rst_source 0 pwl(0 0 5u 0 5.01u {vddd})
Vsel sel_source 0 pwl(0 {vddd} 70u {vddd} 70.01u 0)

* known 5 uA drawn from the WE pin once in each state
Iinj we_cell 0 pwl(0 0 56u 0 56.01u 5u 66u 5u 66.01u 0 96u 0 96.01u 5u 106u 5u 106.01u 0)

* double layer charged to the first command
.ic v(we)=2.7 v(we_cell)=2.7 v(xcell.dl)=2.2 v(re)=2.2 v(ce)=2.2

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save clk rst_n cal_done xdut.we_hi xdut.t0 xdut.t1 xdut.t2 xdut.t3 xdut.t4 xdut.t5 out vref
+ vwe_meter#branch @iinj[current] xdut.xcore.xconveyor.x re ce vweh vwel
tran 50n 108u
let rst = v(rst_n)
let done = v(cal_done)
let hi = v(xdut.we_hi)
let t0 = v(xdut.t0)
let t1 = v(xdut.t1)
let t2 = v(xdut.t2)
let t3 = v(xdut.t3)
let t4 = v(xdut.t4)
let t5 = v(xdut.t5)
let iwe = i(vwe_meter)
let iinj = @iinj[current]
let x = v(xdut.xcore.xconveyor.x)
wrdata cal.txt clk rst done hi t0 t1 t2 t3 t4 t5 out vref iwe iinj x re ce vweh vwel
let span_us = time[length(time) - 1] * 1e6
echo "span_us = $&span_us"
rusage time
.endc

.end
