# Servo-bias IP build and checks

PDK_ROOT ?= /opt/pdk
KIT := $(PDK_ROOT)/ihp-sg13g2
LIBERTY := $(KIT)/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
PYTHON_EXE ?= /opt/eda/bin/python
BUILD := build
VENV := $(BUILD)/venv
PYTHON ?= $(VENV)/bin/python

# Put the environment first, so that the command benches' python3 has numpy and scipy.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
# build the environment only when it is the Python in use
PYTHON_DEP := $(filter $(VENV)/bin/python,$(PYTHON))

NETLISTS := netlist/servo_bias.spice netlist/dac.spice netlist/limiter.spice netlist/ota.spice \
  netlist/core.spice netlist/drivers.spice
HV_DECKS := step ramp order enable
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all venv logic layout layout-png hv hv-check test check step crossings emitter-sweep model-records datasheet datasheet-table signoff pending clean

all: logic layout

# Python environment of the tests, the model and the plots
$(VENV)/bin/python: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $@

venv: $(VENV)/bin/python

# synthesise the control logic onto the kit's cells
$(BUILD)/logic/servo_ctrl_mapped.v: rtl/servo_ctrl.sv
	mkdir -p $(BUILD)/logic
	TMPDIR=/tmp yosys -q -l $(BUILD)/logic/yosys.log -p "read_liberty -lib $(LIBERTY); \
	  read_slang rtl/servo_ctrl.sv; synth -top servo_ctrl -flatten; \
	  dfflibmap -liberty $(LIBERTY); abc -liberty $(LIBERTY); opt_clean; \
	  tee -o $(BUILD)/logic/stat.txt stat -liberty $(LIBERTY); write_verilog -noattr $@"

# give the cells their Liberty functions for co-simulation
$(BUILD)/logic/servo_ctrl_gates.v: $(BUILD)/logic/servo_ctrl_mapped.v
	TMPDIR=/tmp yosys -q -p "read_liberty -ignore_miss_func $(LIBERTY); read_verilog $<; \
	  hierarchy -top servo_ctrl; flatten; opt_clean; write_verilog -noattr $@"

# compile the co-simulation model that d_cosim loads
$(BUILD)/logic/servo_ctrl.vvp: $(BUILD)/logic/servo_ctrl_gates.v
	{ echo '`timescale 1ns / 1ps'; cat $<; } > $(BUILD)/logic/servo_ctrl_cosim.v
	iverilog -g2012 -o $@ $(BUILD)/logic/servo_ctrl_cosim.v

logic: $(BUILD)/logic/servo_ctrl.vvp

# draw the core and the DAC, and their pictures
$(BUILD)/layout/%.gds: layout/%.py
	$(PYTHON_EXE) layout/$*.py $@

# extract the DAC and merge its parallel fingers for the servo's benches
$(BUILD)/layout/dac_merged.spice: $(BUILD)/layout/dac.gds netlist/dac.spice tools/merge_parallel.py
	signoff extract signoff/dac.toml dac
	python3 tools/merge_parallel.py $(BUILD)/extracted/dac.spice $@

layout: $(BUILD)/layout/core.gds $(BUILD)/layout/dac.gds $(BUILD)/layout/dac_merged.spice

layout-png: layout
	$(PYTHON_EXE) layout/png.py $(BUILD)/layout/core.gds doc/core_layout.png
	$(PYTHON_EXE) layout/png.py $(BUILD)/layout/dac.gds doc/dac_layout.png

# write the hv stress includes of the transient benches
hv: $(PYTHON_DEP)
	for deck in $(HV_DECKS); do \
	  $(PYTHON) tools/hv_pairs.py bench/$$deck.spice bench/hv/$${deck}_save.inc \
	    bench/hv/$${deck}_pairs.inc $(NETLISTS) || exit 1; \
	done

# rewrite the hv includes and compare them with the committed ones
hv-check: hv
	git diff --exit-code -- bench/hv

# project tests
test: $(PYTHON_DEP)
	$(PYTHON) -m pytest -q tests

# logic and layout built from source, generated includes compared, project tests
check: logic layout hv-check test

# whole circuit at typical
step: logic layout
	signoff sim signoff/servo.toml step --corner tt

# block benches at the crossings of the ranges, outside CI
crossings: logic layout
	sh tools/crossings.sh

# LNA emitter-path resistance sweep at typical, outside CI
emitter-sweep: logic layout
	signoff sim crossings/servo_crossings.toml emitter_sweep --corner tt --schematic --out $(BUILD)/emitter_sweep

# model records at every corner, outside CI
model-records: $(PYTHON_DEP)
	for corner in tt slow fast; do \
	  signoff sim signoff/servo.toml model --corner $$corner --out $(BUILD)/model/$$corner || exit 1; \
	done
	$(PYTHON) model/records.py --out $(BUILD)/model \
	  $(foreach corner,tt slow fast,$(BUILD)/model/$(corner)/spec/model/$(corner)/servo_parameters.json)

# runs and plots of the datasheet, outside CI
datasheet: $(PYTHON_DEP) logic layout model-records
	signoff sim signoff/servo.toml dc --corner tt,slow,fast --samples 0 --out $(BUILD)/datasheet/dc
	signoff sim signoff/servo.toml step --corner tt --out $(BUILD)/datasheet/step
	signoff sim signoff/servo.toml enable --corner tt --out $(BUILD)/datasheet/enable
	signoff sim signoff/servo.toml loop --corner tt --out $(BUILD)/datasheet/loop
	signoff sim crossings/servo_crossings.toml emitter_sweep --corner tt --schematic --out $(BUILD)/datasheet/emitter_sweep
	$(PYTHON) doc/plots.py --runs $(BUILD)/datasheet --records $(BUILD)/model --out doc

# specification and own-row tables of the datasheet from a full sign-off run
SIGNOFF_VALUES ?= $(BUILD)/signoff/servo/spec/values.csv
datasheet-table: $(PYTHON_DEP)
	$(PYTHON) tools/datasheet_table.py signoff/servo.limits.toml $(SIGNOFF_VALUES) doc/datasheet_table.rst
	$(PYTHON) tools/datasheet_table.py signoff/servo.toml $(SIGNOFF_VALUES) doc/datasheet_own_table.rst

# everything from source, the checks, then the sign-off of every configuration
signoff: check
	status=0; for config in $(CONFIGS); do \
	  echo "Signing off $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "Open items in signoff/pending:"; cat signoff/pending; exit $$status

pending:
	cat signoff/pending

clean:
	rm -rf $(BUILD)
