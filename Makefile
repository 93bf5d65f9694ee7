# Coast-Shaper build

SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
CONFIG := signoff/coast_shaper.toml
LEAVES := bootstrap_switch strongarm_comparator cdac integration_network
XSCHEM := xschem --rcfile xschem/xschemrc --tcl 'set undo_type memory' -n -s -q -x -o build/xschem

.PHONY: all netlists rtl main test clean

all: main

# Netlist the xschem leaf cells
build/xschem/%.spice: xschem/%.sch xschem/%.sym $(wildcard xschem/prim/*.sym)
	@mkdir -p build/xschem
	@echo "netlist $*"
	@$(XSCHEM) $< > build/xschem/$*.log 2>&1 || (cat build/xschem/$*.log; exit 1)
	@! grep -q "IS MISSING" $@ || (grep "IS MISSING" $@; rm -f $@; exit 1)

# Assemble the cells that signoff simulates
build/netlist/bootstrap_switch.spice: build/xschem/bootstrap_switch.spice
	@mkdir -p build/netlist
	cp $< $@

build/netlist/strongarm_comparator.spice: build/xschem/strongarm_comparator.spice
	@mkdir -p build/netlist
	cp $< $@

build/netlist/cap_core.spice: spice/cap_core.spice build/xschem/cdac.spice build/xschem/integration_network.spice
	@mkdir -p build/netlist
	cat $^ > $@

netlists: build/netlist/bootstrap_switch.spice build/netlist/strongarm_comparator.spice build/netlist/cap_core.spice

clean:
	rm -rf build
