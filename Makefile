# devglass build and test
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG := signoff/devglass.toml
CORNER ?= tt

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/%.spice)

.PHONY: all netlist rtl check unit signoff clean

all: netlist rtl

netlist: $(NETLISTS)

# xschem needs its user folder, and undo in memory when several run at once
build/%.spice: xschem/%.sch
	@mkdir -p build $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' -o build $<
	@test -s $@

clean:
	rm -rf build
