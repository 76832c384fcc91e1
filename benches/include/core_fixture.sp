* the analog core as the application loads it, controls held at VDDD levels

.include ../../spice/lemwell_core.spice
.include cell.sp

.param ru=1k vcmd=1.5 state=1 closed=1 vref=1.5
.param t0=0 t1=0 t2=0 t3=0 t4=0 t5=1

* supplies and bias
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Iibias 0 ibias 10u
Ribias ibias 0 10meg
Cibias ibias 0 1p

* levels through their source impedance
Vcmd cmd_source 0 {vcmd}
Rcmd cmd_source vcmd 1k
Vweh weh_source 0 {vwe_hi}
Rweh weh_source vweh 1k
Vwel wel_source 0 {vwe_lo}
Rwel wel_source vwel 1k
Vvref ref_source 0 {vref}
Rvref ref_source vref 1k

* controls
Vhi hi_source 0 {vddd * state}
Rhi hi_source we_hi 1k
Von on_source 0 {vddd * closed}
Rwe_on on_source we_on 1k
Rce_on on_source ce_on 1k
Rre_on on_source re_on 1k
Vt0 t0_source 0 {vddd * t0}
Rt0 t0_source t0 1k
Vt1 t1_source 0 {vddd * t1}
Rt1 t1_source t1 1k
Vt2 t2_source 0 {vddd * t2}
Rt2 t2_source t2 1k
Vt3 t3_source 0 {vddd * t3}
Rt3 t3_source t3 1k
Vt4 t4_source 0 {vddd * t4}
Rt4 t4_source t4 1k
Vt5 t5_source 0 {vddd * t5}
Rt5 t5_source t5 1k
Vhalf half_source 0 0
Rhalf half_source half 1k

* electrode pins and cell
Cwe we 0 20p
Cre re 0 20p
Cce ce 0 20p
Vwe_meter we we_cell 0
Iset 0 set 0
Rset set 0 1
Xcell ce re we_cell set randles_held

* readout load
Cout out 0 10p
Rout out 0 1meg
Ccomp comp 0 5f
Cce_rail ce_rail 0 5f
Cx_limit x_limit 0 5f
Cout_rail out_rail 0 5f

Xcore vdda vddd 0 we re ce vcmd vweh vwel vref ibias out
+ we_hi we_on ce_on re_on t0 t1 t2 t3 t4 t5 half comp
+ ca_sense ca_gate x_drive x_gate tz_sense tz_gate ce_rail x_limit out_rail lemwell_core
