# Start-up controller through the stock flow on ihp-sg13g2

CTRL_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
CTRL_ROOT := $(abspath $(CTRL_FLOW_DIR)/../..)

# Design
export DESIGN_NAME = ldo_ctrl
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(CTRL_ROOT)/rtl/ldo_ctrl.sv
export SDC_FILE = $(CTRL_FLOW_DIR)/ldo_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair at both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# The platform's power ring and TopMetal stripes need a core of about 100 um, far more than the
# controller's cells fill.
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(CTRL_FLOW_DIR)/tracks.tcl

# Clock tree
# The kit's Liberty limits every net to a fanout of 8, the clock too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Route
export FASTROUTE_TCL = $(CTRL_FLOW_DIR)/fastroute.tcl
export OR_SEED = 7

# Finish
# Decap cells break rule M1.b of the kit's DRC deck, so only fill cells are placed.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL = 1
