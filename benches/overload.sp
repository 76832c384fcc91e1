overload flag through the window and past compliance, whole circuit with its logic

.include include/host_fixture.sp

* supplies, bias and levels
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Iibias 0 ibias 10u
Vweh weh_source 0 {vwe_hi}
Vwel wel_source 0 {vwe_lo}
Vvref ref_source 0 1.5

* host: the reset is released at once, because the trim accuracy does not matter here
Vclk clk_source 0 pulse(0 {vddd} 0.5u 10n 10n 490n 1u)
Vrst rst_source 0 pwl(0 0 0.2u 0 0.21u {vddd})

* E = +2.2 and +0.5 V high, then +0.5 and -1.2 V low; the command moves by VWEL - VWEH only after CAL_DONE has fallen
Vsel sel_source 0 pwl(0 {vddd} 88.7u {vddd} 88.71u 0)
Vcmd cmd_source 0 pwl(0 0.5 71u 0.5 71.01u 2.2 92u 2.2 92.01u 0.9 106.5u 0.9 106.51u 2.6)

* Bench cell: 1k of solution, and the faradaic source alone between the WE and RE. The double layer and the
* charge-transfer resistance are left out, because their charge would not move within the run, and a source alone
* lets each case start at its own bias and current at once. v(set) is the WE current in amperes, and +/-18 uA
* clips OUT even at the lowest transimpedance (87 kOhm). A bench switch adds 100k of solution so that CE must
* pass a rail, another a 33k leak from the WE (42 uA at 1.4 V).
.model bench_switch sw vt=0.9 vh=0.1 ron=1 roff=1e13
Rsol ce sol 1k
Rsol_far sol re 100k
Ssol sol re sol_short 0 bench_switch
Bfar we_cell re I = v(set)
Rleak we_cell leak 33k
Sleak leak 0 leak_on 0 bench_switch

* WE current of each case, off while the cell is open
Vset set 0 pwl(0 0 36u 0 36.01u 10u 38.5u 10u 38.51u 0 41u 0 41.01u -10u 43.5u -10u 43.51u 18u 52.5u 18u 52.51u 0
+ 61.5u 0 61.51u 10u 70.5u 10u 70.51u 0
+ 83u 0 83.01u 10u 85.5u 10u 85.51u 0 88u 0 88.01u -10u 90.5u -10u 90.51u 0
+ 99u 0 99.01u 10u 101.5u 10u 101.51u 0 104u 0 104.01u -10u 106.5u -10u 106.51u 0
+ 111u 0 111.01u -10u 113.5u -10u 113.51u 0 116u 0 116.01u 10u 118.5u 10u 118.51u -18u 127.5u -18u 127.51u 0
+ 153.5u 0 153.51u -10u)
Vsol_short sol_short 0 pwl(0 1.8 61.5u 1.8 61.51u 0 70.5u 0 70.51u 1.8 153.5u 1.8 153.51u 0)
Vleak_on leak_on 0 pwl(0 0 135.5u 0 135.51u 1.8 144.5u 1.8 144.51u 0)


.ic v(we)=2.7 v(we_cell)=2.7 v(re)=0.5 v(ce)=0.5 v(sol)=0.5

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save overload cal_done vddd ce out xdut.x_gate xdut.ce_rail xdut.x_limit xdut.out_rail vwe_meter#branch
tran 100n 162.5u

let flag = v(overload)
let done = v(cal_done)
let supply = v(vddd)
let iwe = i(vwe_meter)
let drive = v(xdut.x_gate)
let ce_rail = v(xdut.ce_rail)
let x_limit = v(xdut.x_limit)
let out_rail = v(xdut.out_rail)
wrdata overload.txt flag done supply iwe ce out drive ce_rail x_limit out_rail

* kind, name, start and end in microseconds as the sources above lay them out, and the detector that the
* condition of an outside case sets
echo "inside high_end_plus10 36 38.5 -" > cases.txt
echo "inside high_end_zero 38.5 41 -" >> cases.txt
echo "inside high_end_minus10 41 43.5 -" >> cases.txt
echo "outside out_low_plus18 43.5 52.5 out_rail" >> cases.txt
echo "outside ce_low_rail 61.5 70.5 ce_rail" >> cases.txt
echo "inside high_mid_plus10 83 85.5 -" >> cases.txt
echo "inside high_mid_zero 85.5 88 -" >> cases.txt
echo "inside high_mid_minus10 88 90.5 -" >> cases.txt
echo "inside low_mid_plus10 99 101.5 -" >> cases.txt
echo "inside low_mid_zero 101.5 104 -" >> cases.txt
echo "inside low_mid_minus10 104 106.5 -" >> cases.txt
echo "inside low_end_minus10 111 113.5 -" >> cases.txt
echo "inside low_end_zero 113.5 116 -" >> cases.txt
echo "inside low_end_plus10 116 118.5 -" >> cases.txt
echo "outside out_high_minus18 118.5 127.5 out_rail" >> cases.txt
echo "outside x_leak 135.5 144.5 x_limit" >> cases.txt
echo "outside ce_high_rail 153.5 162.5 ce_rail" >> cases.txt

let span_us = time[length(time) - 1] * 1e6
echo "span_us = $&span_us"
rusage time
.endc

.end
