# Coast-Shaper build

SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
export TMPDIR := /tmp
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
XSCHEM := xschem --rcfile xschem/xschemrc --tcl 'set undo_type memory' -n -s -q -x -o build/xschem
PYTHON ?= python3

.PHONY: all main continuous search reset mismatch crossed commonmode flow model netlists rtl layout extract test pytest signoff clean

all: main

# Netlist an xschem leaf cell, failing on a missing symbol
build/xschem/%.spice: xschem/%.sch xschem/%.sym $(wildcard xschem/prim/*.sym) xschem/xschemrc
	@mkdir -p build/xschem "$${HOME:-/tmp}/.xschem"
	@echo "netlist $*"
	@$(XSCHEM) $< > build/xschem/$*.log 2>&1 || (cat build/xschem/$*.log; exit 1)
	@test -s $@ || (echo "no netlist for $*"; exit 1)
	@! grep -q "IS MISSING" $@ || (grep "IS MISSING" $@; rm -f $@; exit 1)

# Assemble the cells that signoff simulates
build/netlist/%.spice: build/xschem/%.spice
	@mkdir -p build/netlist
	cp $< $@

build/netlist/cap_core.spice: spice/cap_core.spice build/xschem/cdac.spice build/xschem/integration_network.spice
	@mkdir -p build/netlist
	cat $^ > $@

netlists: build/netlist/bootstrap_switch.spice build/netlist/strongarm_comparator.spice build/netlist/cap_core.spice

# Compile the SAR control for d_cosim under Icarus
build/rtl/sar_cosim.vvp: rtl/startup_search.sv rtl/sar_control.sv rtl/sar_cosim.sv
	@mkdir -p build/rtl
	@iverilog -V 2>&1 | head -1 | grep -q "version 13" || (echo "ngspice's libvvp runs only Icarus 13 output"; exit 1)
	iverilog -g2012 -Wall -s sar_cosim -o $@ $^

rtl: build/rtl/sar_cosim.vvp

# Draw the capacitor core in Magic; stdin is closed so that a script error ends Magic
build/layout/cap_core.gds: layout/cap_core.tcl
	@rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/cap_core.tcl < /dev/null
	@test -s $@ || (echo "Magic wrote no $@"; exit 1)

layout: build/layout/cap_core.gds

# Extract the drawn core as signoff does, for the decoder's weight check
build/extracted/cap_core.spice: build/layout/cap_core.gds build/netlist/cap_core.spice
	signoff extract signoff/cap_core.toml cap_core
	@test -s $@ || (echo "signoff extract wrote no $@"; exit 1)

extract: build/extracted/cap_core.spice

# Convert a -1 dBFS tone on the whole circuit at tt, reporting each segment as it ends
MAIN_LOG := build/signoff/main/spec/adc_typical/tt/command.log

main: netlists rtl layout
	@rm -rf build/signoff/main
	@echo "adc_typical at tt: eight segments side by side, about 40 minutes on 8 cores"
	@signoff sim signoff/coast_shaper.toml adc_typical --corner tt --out build/signoff/main > build/main.log 2>&1 & \
	pid=$$!; \
	while [ ! -f $(MAIN_LOG) ] && kill -0 $$pid 2> /dev/null; do sleep 2; done; \
	if [ -f $(MAIN_LOG) ]; then tail --pid=$$pid -n +1 -f $(MAIN_LOG); fi; \
	wait $$pid; status=$$?; \
	cat build/main.log; \
	grep -oE "(sndr_db|analog_power_uw)=[^,]*" build/main.log || status=1; \
	exit $$status

# Convert the same tone as one continuous 136-conversion run at tt, about three CPU-hours
continuous: netlists rtl layout
	set -o pipefail; ADC_SEGMENTS=1 signoff sim studies/continuous.toml adc_continuous --corner tt --out build/signoff/continuous \
	  | tee build/continuous.log

# Run the start-up search's clearing conversion and the start of its first block on the whole circuit at tt,
# about half an hour
search: netlists rtl layout
	set -o pipefail; signoff sim studies/search.toml adc_search --corner tt --out build/signoff/search | tee build/search.log

# Pull RST_N low during operation at slow_cold for four lengths at two DC inputs, and report the conversions to
# discard after each; eight runs, five at a time, about half an hour
reset: netlists rtl layout
	set -o pipefail; signoff sim studies/reset.toml adc_reset --corner slow_cold --out build/signoff/reset | tee build/reset.log

# Run adc_corners at tt with device mismatch, two seeds, about 25 CPU-minutes
mismatch: netlists rtl layout
	set -o pipefail; signoff sim studies/whole_mismatch.toml adc_corners --corner tt --samples 2 -j 2 --out build/signoff/mismatch \
	  | tee build/mismatch.log

# Run linearity at slow_cold with the input common mode at 0.40 and 0.50 V, 17 levels, outside CI
# Both common modes run even when the first misses a row, and the target fails only if either printed no figures.
COMMONMODE_OUT ?= build/signoff/commonmode

commonmode: netlists rtl layout
	@status=0; \
	for vcm in 0.40 0.50; do \
	  rm -rf $(COMMONMODE_OUT)/vcm$$vcm; \
	  LINEARITY_VCM=$$vcm LINEARITY_LEVELS=17 signoff sim signoff/coast_shaper.toml linearity --corner slow_cold \
	    --out $(COMMONMODE_OUT)/vcm$$vcm | tee build/commonmode-$$vcm.log; \
	  log=$$(ls $(COMMONMODE_OUT)/vcm$$vcm/spec/linearity/*/command.log 2>/dev/null | head -1); \
	  if [ -n "$$log" ] && grep -q "^residue_max_lsb = " $$log; then \
	    echo "Levels at a $$vcm V common mode:"; grep " V: code " $$log; \
	  else \
	    echo "no linearity figures at a $$vcm V common mode"; status=1; \
	  fi; \
	done; \
	exit $$status

# Run each block's shortest bench at the crossed corners, three runs at a time, outside CI
# A row missed at a crossing is marked in the table and does not stop the target, but a run without figures does.
CROSSED_CORNERS := $(shell sed -n 's/^name = "\(.*\)"$$/\1/p' corners/crossed.toml | paste -sd, -)
CROSSED_BENCHES := adc_corners bootstrap_startup comparator_delay comparator_noise network_gain weights

crossed: netlists rtl layout
	-signoff sim corners/crossed.toml $(CROSSED_BENCHES) --corner $(CROSSED_CORNERS) \
	  --samples 0 -j 3 --out build/crossed | tee build/crossed.log
	$(PYTHON) scripts/crossed_table.py build/crossed doc/crossed_corners.rst

# Take the SAR logic through the stock OpenROAD flow on two cores, about 10 minutes
flow:
	SIGNOFF_DIR=build/flow NUM_CORES=2 bash flow/run_flow.sh

pytest: netlists rtl extract
	$(PYTHON) -m pytest -v

# Sign off every configuration, then report bench times and open items whatever the verdict
signoff: netlists rtl layout
	@status=0; \
	for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "Bench run times of $$name:"; \
	  $(PYTHON) scripts/bench_times.py build/signoff/$$name/spec || status=1; \
	done; \
	echo "Open items (signoff/pending):"; \
	cat signoff/pending; \
	exit $$status

test: pytest signoff

clean:
	rm -rf build

# Run the model at the three corners, then at two mismatch seeds, one run at a time
MODEL_CORNERS := tt slow_cold fast_hot

model: netlists rtl layout
	@set -o pipefail; status=0; \
	for corner in $(MODEL_CORNERS); do \
	  signoff sim signoff/coast_shaper.toml model --corner $$corner --samples 0 --out build/signoff/model_$$corner \
	    | tee build/model_$$corner.log || status=1; \
	done; \
	signoff sim signoff/coast_shaper.toml model --corner tt --samples 2 -j 1 --out build/signoff/model_seeds \
	  | tee build/model_seeds.log || status=1; \
	exit $$status
