.include lemwell_core.spice
.include logic_cosim.spice

.subckt lemwell VDDA VDDD VSS WE RE CE VCMD VWEH VWEL VREF IBIAS OUT CLK RST_N WE_SEL CAL_DONE OVERLOAD

Xcore VDDA VDDD VSS WE RE CE VCMD VWEH VWEL VREF IBIAS OUT
+ we_hi we_on ce_on re_on t0 t1 t2 t3 t4 t5 half comp
+ ca_inn ca_inn x_gate x_gate tz_inn tz_inn ce_rail x_limit out_rail lemwell_core

Xlogic VDDD VSS CLK RST_N WE_SEL comp ce_rail x_limit out_rail
+ we_hi we_on ce_on re_on t0 t1 t2 t3 t4 t5 half CAL_DONE OVERLOAD logic_cosim

.ends
