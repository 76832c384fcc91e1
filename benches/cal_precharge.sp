start-up calibration with the double layer charged to the ends of the window

.include include/top_fixture.sp

.param select=0 command=1.4 we_start=1.4 cell_start=1.4

Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Iibias 0 ibias 10u
Vweh weh_source 0 {vwe_hi}
Vwel wel_source 0 {vwe_lo}
Vvref ref_source 0 1.5
Vcmd cmd_source 0 {command}
Vclk clk_source 0 pulse(0 {vddd} 0.5u 10n 10n 490n 1u)
Vrst rst_source 0 pwl(0 0 5u 0 5.01u {vddd})
Vsel sel_source 0 {vddd * select}

.ic v(we)={we_start} v(we_cell)={we_start} v(xcell.dl)={cell_start} v(re)={cell_start} v(ce)={cell_start}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save clk rst_n cal_done xdut.we_hi xdut.t0 xdut.t1 xdut.t2 xdut.t3 xdut.t4 xdut.t5 re ce vdda

* uncharged, then +2.2 V with the WE high, then -1.2 V with the WE low
foreach case 1 2 3
  if $case = 2
    alterparam select=1
    alterparam command=0.5
    alterparam we_start=2.7
    alterparam cell_start=0.5
    reset
  end
  if $case = 3
    alterparam select=0
    alterparam command=2.6
    alterparam we_start=1.4
    alterparam cell_start=2.6
    reset
  end
  tran 10n 46u
  let rst = v(rst_n)
  let done = v(cal_done)
  let hi = v(xdut.we_hi)
  let t0 = v(xdut.t0)
  let t1 = v(xdut.t1)
  let t2 = v(xdut.t2)
  let t3 = v(xdut.t3)
  let t4 = v(xdut.t4)
  let t5 = v(xdut.t5)
  wrdata run$case clk rst done hi t0 t1 t2 t3 t4 t5 re ce vdda
  let span_us = time[length(time) - 1] * 1e6
  echo "span_us_run$case = $&span_us"
end
rusage time
.endc

.end
