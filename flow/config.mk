export PROJECT_DIR := $(abspath $(dir $(DESIGN_CONFIG))/..)
export FLOW_DIR := $(PROJECT_DIR)/flow

export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = ihp-sg13g2
export WORK_HOME ?= $(PROJECT_DIR)/build/flow

# sources
export VERILOG_FILES = $(PROJECT_DIR)/rtl/sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# floorplan
# The core edges sit on the site and row grid, so it keeps the 100 um that the power ring needs.
export DIE_AREA = 0 0 141 145
export CORE_AREA = 20.16 22.68 120.96 124.74
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# corners
# Repair works on both corners, with margins for the 5% derate of the routed timing.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# clock tree
# The Liberty fanout limit of 8 also holds on clock nets.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# finishing
# Filling follows detailed routing here, so it places plain fillers and no decap cells.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export OR_SEED = 7
