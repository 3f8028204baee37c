# Project builds

SHELL := /bin/bash

# Keep abc and Verilator temporaries on a short path
export TMPDIR := /tmp

NGSPICE ?= ngspice
VLNGGEN ?= /usr/local/share/ngspice/scripts/vlnggen

LOGIC_SOURCES := logic/trim_controller.sv logic/trim_controller_cosim.sv
LOGIC_DIR := build/logic
COSIM_LIBRARY := $(LOGIC_DIR)/trim_controller_cosim.so

.PHONY: all logic layout layout-plots crossings sigma-study clean test flow flow-plot

all: logic layout

logic: $(COSIM_LIBRARY)

# Build the d_cosim library
# vlnggen names its output after the first .v file among its arguments, so
# the wrapper is linked in under that name. ngspice exits 0 even when the
# script stops early, and the final test is what catches a failed build.
$(COSIM_LIBRARY): $(LOGIC_SOURCES)
	@echo "logic: building $@ with vlnggen"
	rm -rf $(LOGIC_DIR)
	mkdir -p $(LOGIC_DIR)
	ln -s $(abspath logic/trim_controller_cosim.sv) $(LOGIC_DIR)/trim_controller_cosim.v
	cd $(LOGIC_DIR) && $(NGSPICE) -n $(VLNGGEN) -- -Wall --top-module trim_controller_cosim \
		trim_controller_cosim.v $(abspath logic/trim_controller.sv) </dev/null
	test -s $@
	@echo "logic: $@ ready"

# Draw the matching core
# Each script writes build/layout/BLOCK.gds itself.
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_BLOCKS := $(basename $(notdir $(wildcard layout/*.tcl)))

layout: $(LAYOUT_BLOCKS:%=build/layout/%.gds)

# The divider's script reads its resistor table from the netlist, and the
# selector's script reads the sizes of its dummy load.
build/layout/divider.gds: circuits/divider.spice scripts/add_extblock.py
build/layout/tap_selector.gds: circuits/tap_selector.spice

build/layout/%.gds: layout/%.tcl
	@echo "layout: drawing $*"
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null
	test -s $@

# Plot the drawn blocks for the datasheet
layout-plots: layout
	python3 scripts/plot_layout.py build/layout/tap_selector.gds doc/plots/layout_tap_selector.png --box 0 -5 127 48 --size 1500 640
	python3 scripts/plot_layout.py build/layout/divider.gds doc/plots/layout_divider.png --size 900 760
	python3 scripts/plot_layout.py build/layout/comparator.gds doc/plots/layout_comparator.png --size 1100 780

# Run the block testbenches at the crossings of the ranges
# Not part of CI: the table is committed.
CROSSING_BENCHES := pump skip_driver comparator divider tap_selector
CROSSING_CORNERS := slow_cold,fast_low_supply,slow_mos_fast_passives,fast_mos_slow_passives

# A missed row still writes the table, which lists it, and then fails the target.
crossings: logic layout
	status=0; \
	signoff sim sweeps/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --samples 0 --out build/crossings || status=$$?; \
	python3 scripts/crossings_table.py build/crossings/spec sweeps/crossings.rst --benches $(CROSSING_BENCHES) || exit 1; \
	if [ $$status -ne 0 ]; then echo "crossings: rows missed or runs failed, see sweeps/crossings.rst"; fi; \
	exit $$status

# Split the pre-trim sigma by device family
# Not part of CI: the table is committed.
sigma-study: logic layout
	signoff sim signoff/chargepump.toml trim --corner typical --samples 0 -j 1 --out build/sigma-run
	python3 scripts/sigma_study.py build/sigma-run/spec/trim/typical build/sigma sweeps/sigma_study.rst --jobs 3

# Run the stock OpenROAD flow on the controller
# The script empties build/flow and prints the three flow figures.
PYTHON_EXE ?= python3
FLOW_GDS := build/flow/results/ihp-sg13g2/trim_controller/base/6_final.gds

flow:
	python3 scripts/flow.py

# Plot the routed controller for the datasheet
flow-plot:
	test -s $(FLOW_GDS) || $(MAKE) flow
	$(PYTHON_EXE) scripts/plot_layout.py $(FLOW_GDS) doc/plots/layout_trim_controller.png --size 640 640

clean:
	rm -rf $(LOGIC_DIR) build/layout build/flow

# Run the project's own tests
test: logic
	python3 -m unittest discover -s tests -p 'test_*.py' -v

# Trim 500 model instances with the figures of a CI run
# Not part of CI. MODEL_TRIM_VALUES names the run's spec/values.csv,
# MODEL_TRIM_RUN names that run in the report, and the
# plot needs matplotlib on PYTHONPATH. MODEL_TRIM_REPORT, MODEL_TRIM_PLOT and
# MODEL_TRIM_OUT move the report, the plot and the work folder elsewhere, for a
# run on the test values that must leave the committed report alone.
MODEL_TRIM_VALUES ?= build/signoff/chargepump/spec/values.csv
MODEL_TRIM_RUN ?= $(MODEL_TRIM_VALUES)
MODEL_TRIM_REPORT ?= sweeps/model_trim.rst
MODEL_TRIM_PLOT ?= doc/plots/model_trim.png
MODEL_TRIM_OUT ?= build/model_trim

.PHONY: model-trim

model-trim:
	python3 scripts/model_trim.py $(MODEL_TRIM_VALUES) $(MODEL_TRIM_REPORT) --plot $(MODEL_TRIM_PLOT) \
		--instances 500 --seed 1 --jobs 2 --out $(MODEL_TRIM_OUT) --run "$(MODEL_TRIM_RUN)"
