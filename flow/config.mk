LOGIC_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
LOGIC_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = lemwell_logic
export DESIGN_NICKNAME = lemwell_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(LOGIC_FLOW_DIR)/../rtl/lemwell_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(LOGIC_FLOW_DIR)/lemwell_logic.sdc

# post_cts.tcl reads the SDC again, and ORFS has dropped SDC_FILE by then
export LOGIC_SDC = $(LOGIC_FLOW_DIR)/lemwell_logic.sdc

# VDDD is 1.8 V within 10 % over 0 to 70 C. The slow view lies beyond that range, and the fast one is the
# fastest that the kit ships, 30 mV short of 1.98 V.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LOGIC_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LOGIC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export DIE_AREA = 0 0 110 110
export CORE_AREA = 10 10 100 100
export PLACE_DENSITY = 0.45

export HOLD_SLACK_MARGIN = 0.1

# timing repair after the tree runs in post_cts.tcl, with I/O budgets taken from the built tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(LOGIC_FLOW_DIR)/post_cts.tcl

# conb_1 padding before every legalisation
export PRE_DETAIL_PLACE_TCL = $(LOGIC_FLOW_DIR)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(LOGIC_FLOW_DIR)/padding.tcl
export PRE_CTS_TCL = $(LOGIC_FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(LOGIC_FLOW_DIR)/padding.tcl
