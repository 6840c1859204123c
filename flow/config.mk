# servo_ctrl place and route

PROJECT_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
KIT_LIB_DIR := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# Design
export DESIGN_NAME = servo_ctrl
export DESIGN_NICKNAME = servo_ctrl
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(PROJECT_DIR)/rtl/servo_ctrl.sv
export SDC_FILE = $(PROJECT_DIR)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export VERILOG_DEFINES = -D KIT_CLOCK_GATE

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export DIE_AREA = 0 0 100.8 102.06
export CORE_AREA = 17.76 18.9 82.56 83.16
export PLACE_DENSITY = 0.6

# Clock tree
# Liberty limits every net to a fanout of 8, the clock included.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
export MAKE_TRACKS = $(PROJECT_DIR)/flow/tracks.tcl
export FASTROUTE_TCL = $(PROJECT_DIR)/flow/fastroute.tcl

# Filling
# Decap cells dropped in after detailed routing break the kit's rules, so only plain fill is used.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
