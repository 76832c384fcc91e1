current_design lemwell_logic

# at_mean_arrival
source /opt/signoff/sdc.tcl

create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set inputs [get_ports {rst_n we_sel comp ce_rail x_limit out_rail}]
set outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 $outputs

# port budgets from the mean clock arrival at the registers, a fifth of the period outside
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 200 $inputs
set_input_delay {*}$outside -min 0 $inputs
set_output_delay {*}$outside -max 200 $outputs
set_output_delay {*}$outside -min 0 $outputs

# The host drives RST_N and WE_SEL, the comparator COMP and the overload detectors their three flags, all
# asynchronously to clk. RST_N is released through the reset synchroniser, WE_SEL and the detectors have their own
# synchronisers, and COMP is registered once before the search reads it. Their hold and removal checks mean nothing
# and are dropped, and the setup bound above limits their wires.
set_false_path -hold -from $inputs
