# Servo-bias IP build and checks

PDK_ROOT ?= /opt/pdk
KIT := $(PDK_ROOT)/ihp-sg13g2
LIBERTY := $(KIT)/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python
BUILD := build
NETLISTS := netlist/servo_bias.spice netlist/dac.spice netlist/limiter.spice netlist/ota.spice \
  netlist/core.spice netlist/drivers.spice
HV_DECKS := step ramp order
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all logic layout layout-png hv hv-check test check step crossings emitter-sweep model-records datasheet datasheet-table signoff pending clean

all: logic layout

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

# draw the core and its picture
$(BUILD)/layout/core.gds: layout/core.py
	$(PYTHON_EXE) layout/core.py $@

layout: $(BUILD)/layout/core.gds

layout-png: $(BUILD)/layout/core.gds
	$(PYTHON_EXE) layout/core_png.py $< doc/core_layout.png

# write the hv stress includes of the transient benches
hv:
	for deck in $(HV_DECKS); do \
	  $(PYTHON) tools/hv_pairs.py bench/$$deck.spice bench/hv/$${deck}_save.inc \
	    bench/hv/$${deck}_pairs.inc $(NETLISTS) || exit 1; \
	done

# rewrite the hv includes and compare them with the committed ones
hv-check: hv
	git diff --exit-code -- bench/hv

# project tests
test:
	$(PYTHON) -m pytest -q tests

# logic and layout built from source, generated includes compared, project tests
check: logic layout hv-check test

# whole circuit at typical
step: logic
	signoff sim signoff/servo.toml step --corner tt

# block benches at the crossings of the ranges, outside CI
crossings: logic layout
	sh tools/crossings.sh

# LNA emitter-path resistance sweep at typical, outside CI
emitter-sweep: logic layout
	signoff sim crossings/servo_crossings.toml emitter_sweep --corner tt --schematic --out $(BUILD)/emitter_sweep

# model records at every corner, outside CI
model-records:
	for corner in tt slow fast; do \
	  signoff sim signoff/servo.toml model --corner $$corner --out $(BUILD)/model/$$corner || exit 1; \
	done
	$(PYTHON) model/records.py --out $(BUILD)/model \
	  $(foreach corner,tt slow fast,$(BUILD)/model/$(corner)/spec/model/$(corner)/servo_parameters.json)

# runs and plots of the datasheet, outside CI
datasheet: logic layout model-records
	signoff sim signoff/servo.toml dc --corner tt,slow,fast --samples 0 --out $(BUILD)/datasheet/dc
	signoff sim signoff/servo.toml step --corner tt --out $(BUILD)/datasheet/step
	signoff sim signoff/servo.toml loop --corner tt --out $(BUILD)/datasheet/loop
	signoff sim crossings/servo_crossings.toml emitter_sweep --corner tt --schematic --out $(BUILD)/datasheet/emitter_sweep
	$(PYTHON) doc/plots.py --runs $(BUILD)/datasheet --records $(BUILD)/model --out doc

# specification table of the datasheet from the last full sign-off run
datasheet-table:
	$(PYTHON) tools/datasheet_table.py signoff/servo.limits.toml $(BUILD)/signoff/servo/spec/values.csv \
	  doc/datasheet_table.rst

# full sign-off of every configuration
signoff:
	status=0; for config in $(CONFIGS); do echo "Signing off $$config"; signoff run $$config || status=1; done; exit $$status

pending:
	cat signoff/pending

clean:
	rm -rf $(BUILD)
