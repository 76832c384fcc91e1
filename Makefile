CELLS := bias ctrl_amp cell_switch level_up conveyor tia trim_dac comparator overload
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
COSIM := build/logic/lemwell_cosim.vvp
VENV := build/venv
PYTHON := $(VENV)/bin/python

.PHONY: all netlists logic layout test main signoff clean

all: netlists logic layout

netlists: $(NETLISTS) build/bench/tia.spice

build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(abspath $(@D)) $< >/dev/null
	@test -s $@

# a symbol sets the port order of its cell's netlist
build/xschem/comparator.spice: xschem/comparator.sym
build/xschem/overload.spice: xschem/overload.sym

# the TIA as a plain subcircuit, for the conveyor's own configuration, where it is only a load
build/bench/%.spice: build/xschem/%.spice
	@mkdir -p $(@D)
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $< > $@

logic: $(COSIM)

$(COSIM): sim/lemwell_cosim.sv rtl/lemwell_logic.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# self-checking logic bench and reset test in Icarus
.PHONY: logic-bench
logic-bench:
	bash sim/logic_bench.sh

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/conveyor.gds

# magic exits 0 after a script error, so the old view is removed first and a missing one fails the rule
build/layout/conveyor.gds: layout/conveyor.tcl
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >build/layout/conveyor.log 2>&1
	@test -s $@

$(VENV)/ready:
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check pytest matplotlib numpy
	touch $@

test: all $(VENV)/ready
	$(PYTHON) -m pytest -q tests

# whole-circuit transient at typical, with its readings and a plot of start-up and readout
main: all $(VENV)/ready
	signoff sim signoff/lemwell.toml system --corner tt -j 1 --out build/main
	$(PYTHON) scripts/plot_system.py build/main build/main/system_tt.png

signoff: all
	signoff run signoff/conveyor.toml
	signoff run signoff/tia.toml
	signoff run signoff/wave_dac.toml
	signoff run signoff/lemwell.toml

clean:
	rm -rf build

# block testbenches at the crossings of the corners, kept out of CI
CROSSING_BENCHES := bias_tb ctrl_amp_tb cell_switch_tb level_up_tb tia_tb trim_dac_tb comparator_tb comparator_offset conveyor_tb overload_tb
CROSSINGS_OUT := build/crossings
# one nominal run each, so --samples 0 leaves out the mismatch samples of comparator_offset
CROSSING_SIM = signoff sim benches/crossings.toml $(CROSSING_BENCHES) --samples 0 -j 2 --out $(CROSSINGS_OUT)/$(1)

.PHONY: crossings
crossings: netlists layout
	$(call CROSSING_SIM,ss_hot) --corner ss_cold --at temp=70
	$(call CROSSING_SIM,ff_cold) --corner ff_cold
	$(call CROSSING_SIM,ss_cold_3v6) --corner ss_cold --at vdd=3.6
	$(call CROSSING_SIM,ff_hot_3v6) --corner ff_hot --at vdd=3.6
	$(call CROSSING_SIM,ss_rc_low) --corner ss_rc_low
	$(call CROSSING_SIM,ff_rc_high) --corner ff_rc_high

# picture of the drawn conveyor, with the klayout module of $PYTHON_EXE
.PHONY: layout-png
layout-png: doc/conveyor_layout.png

doc/conveyor_layout.png: build/layout/conveyor.gds scripts/plot_layout.py
	$(PYTHON_EXE) scripts/plot_layout.py $< $@

# control loop margin and bias across the cell range, both WE states, kept out of CI
RANGE_CORNER := tt
RANGE_OUT = build/cell_range/$(RANGE_CORNER)

.PHONY: cell-range
cell-range: netlists layout $(VENV)/ready
	signoff sim benches/range.toml cell_range_hi cell_range_lo --corner $(RANGE_CORNER) --samples 0 -j 2 --out $(RANGE_OUT)
	$(PYTHON) scripts/cell_range.py $(RANGE_OUT)/spec/cell_range_hi/$(RANGE_CORNER) $(RANGE_OUT)/spec/cell_range_lo/$(RANGE_CORNER) --table $(RANGE_OUT)/cell_range.rst

# datasheet plots at tt: bias error, loop gain, readout error and noise density
PLOTS_OUT := build/plots

.PHONY: plots
plots: netlists layout $(VENV)/ready
	signoff sim signoff/lemwell.toml bias_hi bias_lo stab_control stab_conveyor stab_tia model --corner tt --samples 0 -j 2 --out $(PLOTS_OUT)
	$(PYTHON) scripts/plot_bias.py $(PLOTS_OUT)/spec/bias_hi/tt $(PLOTS_OUT)/spec/bias_lo/tt doc/bias_error.png
	$(PYTHON) scripts/plot_loops.py $(PLOTS_OUT)/spec/stab_control/tt $(PLOTS_OUT)/spec/stab_conveyor/tt $(PLOTS_OUT)/spec/stab_tia/tt doc/loop_gain.png
	$(PYTHON) scripts/plot_model.py $(PLOTS_OUT)/spec/model/tt doc/readout_error.png doc/noise_density.png

# the model's long records: calibration over 1,000 mismatch draws, linearity, drift from 0 C to 70 C
RECORDS := build/records
RECORD_SIM = signoff sim benches/records.toml model_blocks --corner tt -j 2 --out $(RECORDS)/$(1)
RECORD_PARAMETERS = $(RECORDS)/$(1)/spec/model_blocks/tt*/parameters.json

.PHONY: records
records: netlists layout $(VENV)/ready
	$(call RECORD_SIM,mismatch) --samples 30
	$(call RECORD_SIM,cold) --samples 0 --at temp=0
	$(call RECORD_SIM,room) --samples 0
	$(call RECORD_SIM,hot) --samples 0 --at temp=70
	$(PYTHON) -m model.records draws $(RECORDS)/mismatch/spec/model_blocks/tt_sample_*/parameters.json > $(RECORDS)/draws.txt && cat $(RECORDS)/draws.txt
	$(PYTHON) -m model.records linearity $(call RECORD_PARAMETERS,room) --table $(RECORDS)/linearity.txt > $(RECORDS)/linearity_summary.txt && cat $(RECORDS)/linearity_summary.txt
	$(PYTHON) -m model.records drift $(call RECORD_PARAMETERS,cold) $(call RECORD_PARAMETERS,room) $(call RECORD_PARAMETERS,hot) > $(RECORDS)/drift.txt && cat $(RECORDS)/drift.txt

# calibration logic through the kit's OpenROAD flow on sky130hd, with its violations and slack
FLOW_WORK := build/flow
FLOW_GDS := $(FLOW_WORK)/results/sky130hd/lemwell_logic/base/6_final.gds

.PHONY: flow flow-png
flow:
	flow/run.sh $(FLOW_WORK)

$(FLOW_GDS):
	flow/run.sh $(FLOW_WORK)

flow-png: doc/logic_layout.png

doc/logic_layout.png: $(FLOW_GDS) scripts/plot_flow.py
	$(PYTHON_EXE) scripts/plot_flow.py $< $@
