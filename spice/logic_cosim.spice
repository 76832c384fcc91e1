* calibration logic in Icarus, with kit buffers between it and the analog blocks

.subckt logic_cosim VDDD VSS clk rst_n we_sel comp ce_rail x_limit out_rail
+ we_hi we_on ce_on re_on t0 t1 t2 t3 t4 t5 half cal_done overload

.model logic_in adc_bridge in_low={vddd/2} in_high={vddd/2}
.model logic_out dac_bridge out_low=0 out_high={vddd} t_rise=1n t_fall=1n
.model logic_sar d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/lemwell_cosim.vvp"]

Ain [clk rst_n we_sel comp ce_rail x_limit out_rail] [d_clk d_rst_n d_we_sel d_comp d_ce_rail d_x_limit d_out_rail] logic_in
Asar [d_clk d_rst_n d_we_sel d_comp d_ce_rail d_x_limit d_out_rail] [d_overload d_cal_done d_half d_re_on d_ce_on d_we_on d_we_hi d_t5 d_t4 d_t3 d_t2 d_t1 d_t0] logic_sar
Aout [d_overload d_cal_done d_half d_re_on d_ce_on d_we_on d_we_hi d_t5 d_t4 d_t3 d_t2 d_t1 d_t0] [q_overload q_cal_done q_half q_re_on q_ce_on q_we_on q_we_hi q_t5 q_t4 q_t3 q_t2 q_t1 q_t0] logic_out

* output buffers
Xb_cal q_cal_done VSS VSS VDDD VDDD cal_done sky130_fd_sc_hd__buf_2
Xb_overload q_overload VSS VSS VDDD VDDD overload sky130_fd_sc_hd__buf_2
Xb_half q_half VSS VSS VDDD VDDD half sky130_fd_sc_hd__buf_2
Xb_re q_re_on VSS VSS VDDD VDDD re_on sky130_fd_sc_hd__buf_2
Xb_ce q_ce_on VSS VSS VDDD VDDD ce_on sky130_fd_sc_hd__buf_2
Xb_we q_we_on VSS VSS VDDD VDDD we_on sky130_fd_sc_hd__buf_2
Xb_hi q_we_hi VSS VSS VDDD VDDD we_hi sky130_fd_sc_hd__buf_2
Xb_t5 q_t5 VSS VSS VDDD VDDD t5 sky130_fd_sc_hd__buf_2
Xb_t4 q_t4 VSS VSS VDDD VDDD t4 sky130_fd_sc_hd__buf_2
Xb_t3 q_t3 VSS VSS VDDD VDDD t3 sky130_fd_sc_hd__buf_2
Xb_t2 q_t2 VSS VSS VDDD VDDD t2 sky130_fd_sc_hd__buf_2
Xb_t1 q_t1 VSS VSS VDDD VDDD t1 sky130_fd_sc_hd__buf_2
Xb_t0 q_t0 VSS VSS VDDD VDDD t0 sky130_fd_sc_hd__buf_2

.ends
