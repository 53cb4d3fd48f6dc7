# devglass build and test
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
CONFIG := signoff/devglass.toml
CORNER ?= tt
VDD ?=
TEMP ?=
AT := $(if $(VDD),--at vdd=$(VDD)) $(if $(TEMP),--at temp=$(TEMP))

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/%.spice)

.PHONY: all netlist rtl layout extraction check unit signoff clean loopgain psrr osc testmode bounce crossings sweeps plots flow logic

all: netlist rtl layout

netlist: $(NETLISTS)

# xschem needs its user folder, and undo in memory when several run at once
build/%.spice: xschem/%.sch
	@mkdir -p build $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' -o build $<
	@test -s $@

# Drawn leaves. Magic exits 0 after a Tcl error, so the log is read and the
# GDS must be new.
DRAWN := $(basename $(notdir $(wildcard layout/*.tcl)))
LAYOUTS := $(DRAWN:%=build/layout/%.gds)

layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout build/home
	@rm -f $@
	cd build/layout && HOME=$(CURDIR)/build/home magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< \
	  < /dev/null > $*.log 2>&1
	@if grep -q '^Error' build/layout/$*.log || ! test -s $@; then tail -20 build/layout/$*.log; rm -f $@; exit 1; fi

# The upper levels read their leaves' GDS
AMP_LEAVES := bias_filter amp_supply tia_core feedback cmfb limiter
build/layout/devglass_amp.gds: $(AMP_LEAVES:%=build/layout/%.gds) layout/procs/assembly.tcl
build/layout/devglass.gds: build/layout/devglass_amp.gds build/layout/squarer.gds build/layout/test_mux.gds \
  layout/procs/assembly.tcl

rtl: build/devglass_count.vvp

build/devglass_count.vvp: rtl/devglass_count_cosim.sv rtl/devglass_count.sv
	@mkdir -p build
	iverilog -g2012 -Wall -Wno-timescale -s devglass_count_cosim -o $@ rtl/devglass_count_cosim.sv rtl/devglass_count.sv
	yosys -q -p "read_slang rtl/devglass_count.sv; synth -top devglass_count; check -assert" > build/devglass_count.yosys.log

# Benches by name, one corner at a time
osc loopgain psrr bounce: netlist rtl layout extraction
	signoff sim $(CONFIG) $@ --corner $(CORNER) $(AT)

# The 16-cycle window on transistors, then the 1024-cycle window on the model
testmode: netlist rtl layout extraction
	signoff sim $(CONFIG) testmode --corner $(CORNER) $(AT)
	signoff sim $(CONFIG) model --corner $(CORNER)

# The model's parameters at tt, committed for the logic bench
model/devglass_tt.par: netlist layout extraction benches/model/characterise.py
	signoff sim $(CONFIG) model --corner tt --out build/model_params
	cp build/model_params/spec/model/tt/devglass_tt.par $@

# Longer runs outside CI; their results are kept in doc/runs.rst
CROSSING_CORNERS := ss_cold_high_supply,ff_hot_low_supply,ss_cold_passives_low,ff_cold_passives_high,ff_hot_passives_high
crossings: netlist rtl layout extraction
	signoff sim crossings/devglass.toml loopgain stability spurious startup squarer_duty test_mux_ac osc \
	  --corner $(CROSSING_CORNERS) --out build/crossings

sweeps: netlist rtl layout extraction
	signoff sim $(CONFIG) testmode --corner ss_cold,ff_hot --at tone_offset=0,0.9 --at tone_amplitude=0.1,0.8 \
	  --out build/sweeps/testmode
	signoff sim $(CONFIG) osc --corner ff_hot --at ipre=12u,20u,40u --out build/sweeps/osc
	signoff sim $(CONFIG) osc --corner ff_cold --at ipre=10u,15u,17.5u,20u,25u,30u,40u --out build/sweeps/osc_ff_cold

# Count logic on the real-number model, both modes and the reset test
logic: rtl model/devglass_tt.par
	bash benches/logic/run.sh

# Count logic through ORFS, printing the routed figures
flow:
	bash flow/run.sh

# Datasheet plots. The corner figures and the edge step come from the sign-off
# run that the datasheet quotes (SIGNOFF_RUN, named by SIGNOFF_NAME), the
# transresistance sweep, the duty seeds and the model's growth from runs of
# their own.
SIGNOFF_RUN ?= build/signoff/devglass
SIGNOFF_NAME ?=
GROWTH_TB := iverilog -g2012 -Wall -Wno-timescale -s model_tb -o build/plots/growth/growth.vvp \
  -P 'model_tb.MODE="growth"' -P 'model_tb.PARAMETERS="model/devglass_tt.par"' \
  -P model_tb.START_AT_AMPLITUDE=0 -P model_tb.EN_RISE_NS=1000 -P model_tb.CYCLES=2000000 \
  -P model_tb.ENVELOPE_EVERY=5000 benches/model/model_tb.sv model/devglass_model.sv rtl/devglass_count.sv

plots: layout extraction
	@test -n "$(SIGNOFF_NAME)" || { echo "plots: SIGNOFF_NAME must name the sign-off run in $(SIGNOFF_RUN)"; exit 1; }
	@test -f $(SIGNOFF_RUN)/report.json || { echo "plots: no sign-off run in $(SIGNOFF_RUN)"; exit 1; }
	@python3 -c "import matplotlib" 2>/dev/null || python3 -m pip install -q matplotlib
	python3 doc/plot_layout.py
	signoff sim $(CONFIG) rt_sweep --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 4 --out build/plots/corners
	signoff sim crossings/devglass.toml osc --corner tt --samples 8 -j 8 --out build/plots/duty_seeds
	mkdir -p build/plots/growth
	$(GROWTH_TB)
	vvp -n build/plots/growth/growth.vvp > build/plots/growth/growth.log
	SIGNOFF_RUN=$(SIGNOFF_RUN) SIGNOFF_NAME="$(SIGNOFF_NAME)" \
	  PLOTS_NAME="make plots at commit $$(git rev-parse --short HEAD)" python3 doc/plot_datasheet.py

# The macro's flat extraction with each transistor's parallel fingers merged,
# which the whole-circuit benches simulate, and the routes' capacitance beyond
# the leaves for the decks that wire the leaves by hand (stability, the
# tia_core block bench)
EXTRACTED := build/merged/devglass.spice build/merged/devglass_amp.spice build/routes.spice

build/extracted/devglass.spice: $(NETLISTS) $(LAYOUTS) spice/devglass.spice spice/devglass_amp.spice
	signoff extract signoff/core.toml > build/extract.log
	@test -s build/extracted/devglass_amp.spice

build/merged/%.spice: build/extracted/devglass.spice benches/merge_fingers.py
	python3 benches/merge_fingers.py build/extracted/$*.spice $@

build/routes.spice: build/extracted/devglass.spice benches/route_caps.py
	python3 benches/route_caps.py build/extracted/devglass.spice build/extracted $@ \
	  spice/devglass.spice spice/devglass_amp.spice > build/routes.log

extraction: $(EXTRACTED)

# README test command: unit tests, then every sign-off configuration
check: netlist rtl layout unit signoff

# Four workers: the two growth tests of the model take 16 to 18 s each
unit: netlist rtl
	@python3 -c "import pytest, xdist" 2>/dev/null || python3 -m pip install -q pytest pytest-xdist
	python3 -m pytest -q -n 4 tests

# The other configurations run beside the whole IP's, on the cores that its
# first extraction leaves idle; each writes a log, printed once all have ended.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
OTHER_CONFIGS := $(filter-out $(CONFIG),$(CONFIGS))
signoff: netlist rtl layout extraction
	@echo "Open items (signoff/pending):"; grep -v '^\s*\(#\|$$\)' signoff/pending || echo "  none"
	@mkdir -p build/logs; pids=(); \
	for config in $(OTHER_CONFIGS); do \
	  signoff run $$config > build/logs/$$(basename $$config .toml).log 2>&1 & pids+=($$!); \
	done; \
	status=0; signoff run $(CONFIG) || status=1; \
	for pid in $${pids[@]}; do wait $$pid || status=1; done; \
	for config in $(OTHER_CONFIGS); do cat build/logs/$$(basename $$config .toml).log; done; \
	exit $$status

clean:
	rm -rf build
