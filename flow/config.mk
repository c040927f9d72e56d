# sequencer on sky130hd, through the stock OpenROAD flow

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sequencer
export PLATFORM    = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/sequencer.sv)
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc

# Corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
# The core still takes two met4 and two met5 straps of the stock grid.
export DIE_AREA  = 0 0 70 70
export CORE_AREA = 5.52 5.44 64.4 65.28
export PLACE_DENSITY = 0.45

# Repair
export HOLD_SLACK_MARGIN = 0.1

export OR_SEED = 42
