CELLS := bias ctrl_amp cell_switch level_up conveyor tia trim_dac comparator
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
COSIM := build/logic/lemwell_cosim.vvp
VENV := build/venv
PYTHON := $(VENV)/bin/python

.PHONY: all netlists logic test main signoff clean

all: netlists logic

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(abspath $(@D)) $< >/dev/null
	@test -s $@

logic: $(COSIM)

$(COSIM): sim/lemwell_cosim.sv rtl/lemwell_logic.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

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
	signoff run signoff/lemwell.toml

clean:
	rm -rf build
