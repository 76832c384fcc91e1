CELLS := bias ctrl_amp cell_switch level_up conveyor tia trim_dac comparator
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

# the TIA as a plain subcircuit, for the conveyor's own configuration, where it is only a load
build/bench/%.spice: build/xschem/%.spice
	@mkdir -p $(@D)
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $< > $@

logic: $(COSIM)

$(COSIM): sim/lemwell_cosim.sv rtl/lemwell_logic.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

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
	$(PYTHON) -m pip install -q --disable-pip-version-check pytest matplotlib
	touch $@

test: all $(VENV)/ready
	$(PYTHON) -m pytest -q tests

# whole-circuit transient at typical, with its readings and a plot of start-up and readout
main: all $(VENV)/ready
	signoff sim signoff/lemwell.toml system --corner tt -j 1 --out build/main
	$(PYTHON) scripts/plot_system.py build/main build/main/system_tt.png

signoff: all
	signoff run signoff/conveyor.toml
	signoff run signoff/lemwell.toml

clean:
	rm -rf build

# block testbenches at the crossings of the corners, kept out of CI
CROSSING_BENCHES := bias_tb ctrl_amp_tb cell_switch_tb level_up_tb tia_tb trim_dac_tb comparator_tb comparator_offset conveyor_tb
CROSSINGS_OUT := build/crossings
# one nominal run each, so --samples 0 leaves out the mismatch samples of comparator_offset
CROSSING_SIM = signoff sim benches/crossings.toml $(CROSSING_BENCHES) --samples 0 -j 2 --out $(CROSSINGS_OUT)/$(1)

.PHONY: crossings
crossings: netlists
	$(call CROSSING_SIM,ss_hot) --corner ss_cold --at temp=70
	$(call CROSSING_SIM,ff_cold) --corner ff_hot --at temp=0
	$(call CROSSING_SIM,ss_cold_3v6) --corner ss_cold --at vdd=3.6
	$(call CROSSING_SIM,ff_hot_3v6) --corner ff_hot --at vdd=3.6
	$(call CROSSING_SIM,ss_rc_low) --corner ss_rc_low
	$(call CROSSING_SIM,ff_rc_high) --corner ff_rc_high

# picture of the drawn conveyor, with the klayout module of $PYTHON_EXE
.PHONY: layout-png
layout-png: doc/conveyor_layout.png

doc/conveyor_layout.png: build/layout/conveyor.gds scripts/plot_layout.py
	$(PYTHON_EXE) scripts/plot_layout.py $< $@
