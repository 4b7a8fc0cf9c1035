XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
BENCH ?= osc
CORNER ?= tt

.PHONY: netlists sim test signoff clean

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $<
	@test -s $@

sim: netlists
	signoff sim signoff/flaro.toml $(BENCH) --corner $(CORNER)

test: netlists
	python3 -m pytest -q tests

signoff: netlists
	signoff run signoff/flaro.toml

clean:
	rm -rf build
