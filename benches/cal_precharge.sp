start-up calibration with the double layer charged to the ends of the window

.include include/host_fixture.sp

* three reset releases: uncharged at E = 0 with the WE low, then +2.2 V with the WE high, then -1.2 V with the WE low
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Iibias 0 ibias 10u
Vweh weh_source 0 {vwe_hi}
Vwel wel_source 0 {vwe_lo}
Vvref ref_source 0 1.5
Vcmd cmd_source 0 pwl(0 1.4 47u 1.4 47.01u 0.5 97u 0.5 97.01u 2.6)
Vclk clk_source 0 pulse(0 {vddd} 0.5u 10n 10n 490n 1u)
Vrst rst_source 0 pwl(0 0 5u 0 5.01u {vddd} 46u {vddd} 46.01u 0 55u 0 55.01u {vddd} 96u {vddd} 96.01u 0 105u 0 105.01u {vddd})
Vsel sel_source 0 pwl(0 0 47u 0 47.01u {vddd} 97u {vddd} 97.01u 0)

* a cell without faradaic current
Rsol ce re 1k
Ru re dl 1k
Cdl we_cell dl 2.6u
Rct we_cell dl 1meg

* bench charger: while the cell is open, the WE and the double layer are forced to each case's charge, then let go
.model charger sw vt=0.9 vh=0.1 ron=1 roff=1e13
Vcharge_on charge_on 0 pwl(0 0 47u 0 47.01u 1.8 53u 1.8 53.01u 0 97u 0 97.01u 1.8 103u 1.8 103.01u 0)
Vwe_level we_level 0 pwl(0 1.4 47u 1.4 47.01u 2.7 97u 2.7 97.01u 1.4)
Vdl_level dl_level 0 pwl(0 1.4 47u 1.4 47.01u 0.5 97u 0.5 97.01u 2.6)
Swe we_cell we_level charge_on 0 charger
Sdl dl dl_level charge_on 0 charger


.ic v(we)=1.4 v(dl)=1.4 v(re)=1.4 v(ce)=1.4

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save clk rst_n cal_done xdut.we_hi xdut.t0 xdut.t1 xdut.t2 xdut.t3 xdut.t4 xdut.t5 re ce vdda
tran 50n 146u
let rst = v(rst_n)
let done = v(cal_done)
let hi = v(xdut.we_hi)
let t0 = v(xdut.t0)
let t1 = v(xdut.t1)
let t2 = v(xdut.t2)
let t3 = v(xdut.t3)
let t4 = v(xdut.t4)
let t5 = v(xdut.t5)
wrdata precharge.txt clk rst done hi t0 t1 t2 t3 t4 t5 re ce vdda
let span_us = time[length(time) - 1] * 1e6
echo "span_us = $&span_us"
rusage time
.endc

.end
