* analog core, with the control inputs at VDDD level; each loop has a break pair that the top level joins
.subckt lemwell_core VDDA VDDD VSS WE RE CE VCMD VWEH VWEL VREF IBIAS OUT
+ we_hi we_on ce_on re_on t0 t1 t2 t3 t4 t5 half comp
+ ca_sense ca_gate x_drive x_gate tz_sense tz_gate ce_rail x_limit out_rail

Xbias VDDA VSS IBIAS vbn vbp bias

* control loop
Xctrl VDDA VSS vbn vbp VCMD ca_gate ca_out ctrl_amp
Xswitch VDDA VSS ca_out CE ca_sense RE ce_on_a ce_on_b re_on_a re_on_b cell_switch

* dynamic analog ground and readout
Xconveyor VDDA VSS vbn vbp VWEH VWEL we_hi_a we_hi_b we_on_a we_on_b WE tz_sense x_drive x_gate conveyor
Xtia VDDA VSS vbn vbp VREF tz_sense OUT tz_gate tia
Xtrim VDDA VDDD VSS vbn vbp tz_sense t0 t1 t2 t3 t4 t5 half trim_dac
Xcomp VDDA VDDD VSS vbn vbp OUT VREF comp we_on_b comparator

* overload detectors
Xoverload VDDA VDDD VSS vbn vbp CE x_drive OUT ce_rail x_limit out_rail overload

* level shifters
Xup_hi VDDA VDDD VSS we_hi we_hi_a we_hi_b level_up
Xup_we VDDA VDDD VSS we_on we_on_a we_on_b level_up
Xup_ce VDDA VDDD VSS ce_on ce_on_a ce_on_b level_up
Xup_re VDDA VDDD VSS re_on re_on_a re_on_b level_up

* estimated wire loads, about 0.1 fF/um of route between blocks
Cw_sum tz_sense VSS 40f
Cw_out OUT VSS 40f
Cw_sense ca_sense VSS 20f
Cw_ca ca_out VSS 20f
Cw_vbn vbn VSS 60f
Cw_vbp vbp VSS 60f
Cw_comp comp VSS 10f
Cw_hia we_hi_a VSS 20f
Cw_hib we_hi_b VSS 20f
Cw_wea we_on_a VSS 20f
Cw_web we_on_b VSS 20f
Cw_cea ce_on_a VSS 20f
Cw_ceb ce_on_b VSS 20f
Cw_rea re_on_a VSS 20f
Cw_reb re_on_b VSS 20f
Cw_t0 t0 VSS 20f
Cw_t1 t1 VSS 20f
Cw_t2 t2 VSS 20f
Cw_t3 t3 VSS 20f
Cw_t4 t4 VSS 20f
Cw_t5 t5 VSS 20f
Cw_half half VSS 20f
Cw_ov_ce CE VSS 20f
Cw_ov_drive x_drive VSS 20f
Cw_ov_out OUT VSS 20f
Cw_ce_rail ce_rail VSS 20f
Cw_x_limit x_limit VSS 20f
Cw_out_rail out_rail VSS 20f

.ends

