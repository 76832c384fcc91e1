CELLS := bias ctrl_amp cell_switch level_up conveyor tia trim_dac comparator
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists clean

all: netlists

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(abspath $(@D)) $< >/dev/null
	@test -s $@

clean:
	rm -rf build
