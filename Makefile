XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= osc
CORNER ?= tt

CROSSINGS := slow_cold_passive_low,fast_hot_passive_high,fast_hot_low_supply
CROSSING_BENCHES := osc startup drift supply trim buffer share ramp delay reference comparator model
SEARCH_CORNERS := tt,tt_passive_low,tt_passive_high
TRIMMED_CROSSINGS := ss_passive_low,ss_passive_high,ff_passive_low,ff_passive_high
CORE_CELLS := flaro_rd flaro_tsw_n flaro_tsw_p flaro_leakamp flaro_share
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MODEL_SOURCES := model/flaro_params.sv model/flaro_arm.sv model/flaro.sv model/flaro_meter.sv
VERILATOR_FLAGS := --binary --timing --quiet -O2 -CFLAGS -O2 -Wno-ZERODLY -j 2
LOGIC_SOURCES := rtl/flaro_div.sv rtl/flaro_trim.sv rtl/flaro_logic.sv
LOGIC_MODEL_DIR ?= model
LOGIC_MODEL_SOURCES := $(addprefix $(LOGIC_MODEL_DIR)/,flaro_params.sv flaro_arm.sv flaro.sv)

SWEEP_CORNERS := tt,slow_cold,fast_hot
TEMPERATURES := -40,-20,0,27,45,65,85
SUPPLIES := 1.62,1.71,1.8,1.89,1.98
CODES := 0,1,2,3,4,5,6,7,8,9,10,11,12,13,14,15
BIASES := 8e-8,1e-7,1.2e-7
PASSIVE_CORNERS := tt,tt_passive_low,tt_passive_high
MODEL_CODES ?= build/signoff/flaro/spec/model/tt/model_codes.txt
STARTUP_WAVE ?= build/signoff/flaro/spec/startup/tt/osc.txt

.PHONY: netlists layout picture model cosim sim test signoff check stall crossings search logic_params clean
.PHONY: logic logic_build logic_spice flow
.PHONY: temperature supply_sweep trim_sweep bias_sweep passives plots

netlists: $(NETLISTS) build/layout/flaro_core.spice

# the drawn core and the subcells that the buffer bench uses on their own
layout: build/layout/flaro_core.gds

build/layout/flaro_core.gds: layout/flaro_core.tcl
	@mkdir -p $(@D)
	rm -f $(@D)/*.gds
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< </dev/null >magic.log 2>&1
	@test -s $@

picture: doc/flaro_core.png

doc/flaro_core.png: build/layout/flaro_core.gds layout/picture.py
	klayout -zz -r layout/picture.py -rd gds=$< -rd png=$@

build/layout/flaro_core.spice: $(CORE_CELLS:%=build/xschem/%.spice) spice/flaro_arm.spice spice/flaro_core.spice
	@mkdir -p $(@D)
	cat $^ >$@

build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $<
	@test -s $@

model: build/model/flaro_model build/model/flaro_check

# the dividers and the stop of run for d_cosim in the ramp deck; Icarus needs a time
# unit, which the RTL leaves to the flow
cosim: build/cosim/flaro_div.vvp

build/cosim/flaro_div.vvp: rtl/flaro_div.sv
	@mkdir -p $(@D)
	echo '+timescale+1ns/1ps' >$(@D)/timescale.f
	iverilog -g2012 -c $(@D)/timescale.f -o $@ $<

build/model/%: $(MODEL_SOURCES) model/%.sv
	@mkdir -p $@.obj
	verilator $(VERILATOR_FLAGS) --top-module $* --Mdir $@.obj -o ../$* $^
	@test -x $@

# logic bench: the Verilator bench around the model at each corner and the Icarus reset test
logic:
	python3 benches/logic.py

logic_build: build/logic/flaro_logic_check build/logic/flaro_logic_reset.vvp

build/logic/flaro_logic_check: $(LOGIC_MODEL_SOURCES) $(LOGIC_SOURCES) model/flaro_logic_check.sv
	@mkdir -p $@.obj
	verilator $(VERILATOR_FLAGS) --timescale 1s/1fs --top-module flaro_logic_check --Mdir $@.obj -o ../$(@F) $^
	@test -x $@

build/logic/flaro_logic_reset.vvp: $(LOGIC_SOURCES) benches/flaro_logic_reset.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# the stock OpenROAD flow on flaro_logic, into build/flow
flow:
	sh flow/run.sh

# synthesised netlist of flaro_logic as calls of the kit's cells, for the enable bench
logic_spice: build/logic/flaro_logic.spice

build/logic/flaro_logic.spice: $(LOGIC_SOURCES) flow/spice.tcl
	@mkdir -p $(@D)
	FLARO_ROOT=$(CURDIR) yosys -q -l $(@D)/spice.log -c flow/spice.tcl >/dev/null
	@test -s $@

sim: netlists layout model cosim
	signoff sim signoff/flaro.toml $(BENCH) --corner $(CORNER)

test: netlists model
	python3 -m pytest -q tests

# the configurations run side by side, each into its own log, printed in turn when all have ended
signoff: netlists layout model cosim
	@mkdir -p build; status=0; pids=; \
	for config in $(CONFIGS); do \
	    signoff run $$config > build/$$(basename $$config .toml).signoff.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/$$(basename $$config .toml).signoff.log; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

check: test signoff

stall: netlists layout
	signoff sim signoff/flaro.toml stall --corner tt --samples 0 --at decision=0,1.8
	signoff sim signoff/flaro.toml stall --corner slow_cold --samples 0 --at decision=0,1.62
	for corner in tt slow_cold fast_hot; do \
	    signoff sim signoff/flaro.toml timer --corner $$corner --samples 0 --at level=0,1; done

crossings: netlists layout cosim
	@mkdir -p build
	signoff sim crossings/flaro.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 -j 6 > build/crossings.log 2>&1; \
	status=$$?; signoff sim crossings/core.toml core --corner $(CROSSINGS) --samples 0 -j 3 >> build/crossings.log 2>&1 || status=1; \
	signoff sim crossings/flaro.toml trimdrift --corner $(TRIMMED_CROSSINGS) --samples 0 -j 4 >> build/crossings.log 2>&1 || status=1; \
	signoff sim signoff/flaro.toml supply --corner slow_cold --at coarse=0,15 --samples 0 -j 2 >> build/crossings.log 2>&1 || status=1; \
	cat build/crossings.log; exit $$status

# the production trim search on the transistors; its codes are what signoff/trim.toml checks
search: netlists layout
	signoff sim crossings/flaro.toml search --corner $(SEARCH_CORNERS) --samples 0 -j 3 --out build/search
	python3 benches/search.py collect build/search > build/trim_codes.txt
	mv build/trim_codes.txt benches/trim_codes.txt

# the model's parameter files at the sign-off corners, which the logic bench reads; the model bench
# runs two simulations at a time itself
logic_params: netlists layout model
	signoff sim signoff/flaro.toml model --corner $(SWEEP_CORNERS) --samples 0 -j 1 --out build/logic_params
	for corner in $$(echo $(SWEEP_CORNERS) | tr , ' '); do \
	    file=tests/cases/model_$$corner.txt; \
	    { echo "# written by make logic_params from the model bench at $$corner"; \
	      cat build/logic_params/spec/model/$$corner/model_parameters.txt; } > $$file.new \
	    && mv $$file.new $$file || { rm -f $$file.new; exit 1; }; \
	done

# datasheet sweeps
# signoff sim exits 1 when a row is missed at a swept point, which is expected away from the
# nominal point; the extraction then fails on any point that was not measured
temperature: netlists layout
	-signoff sim signoff/flaro.toml osc --corner $(SWEEP_CORNERS) --at temp=$(TEMPERATURES) --samples 0 -j 2 --out build/sweeps/$@
	python3 tools/datasheet.py extract $@

supply_sweep: netlists layout
	-signoff sim signoff/flaro.toml osc --corner $(SWEEP_CORNERS) --at vdd=$(SUPPLIES) --samples 0 -j 2 --out build/sweeps/$@
	python3 tools/datasheet.py extract $@

trim_sweep: netlists layout
	-signoff sim signoff/flaro.toml osc --corner tt --at code=$(CODES) --samples 0 -j 2 --out build/sweeps/$@
	python3 tools/datasheet.py extract $@

bias_sweep: netlists layout
	-signoff sim signoff/flaro.toml osc --corner $(SWEEP_CORNERS) --at ibias=$(BIASES) --samples 0 -j 2 --out build/sweeps/$@
	python3 tools/datasheet.py extract $@

passives: netlists layout
	-signoff sim crossings/flaro.toml osc trim --corner $(PASSIVE_CORNERS) --samples 0 -j 2 --out build/sweeps/$@
	python3 tools/datasheet.py extract $@

plots:
	python3 tools/datasheet.py plots --model-codes $(MODEL_CODES) --startup $(STARTUP_WAVE)

clean:
	rm -rf build
