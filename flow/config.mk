# tune_ctrl through the stock ORFS flow on ihp-sg13g2
TRIVANE_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
TRIVANE_ROOT := $(abspath $(TRIVANE_FLOW_DIR)/..)

export DESIGN_NAME = tune_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(TRIVANE_ROOT)/rtl/tune_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(TRIVANE_FLOW_DIR)/constraint.sdc

# SDC_FILE is gone by the time POST_CTS_TCL runs, so the path travels under its own name
export TUNE_CTRL_SDC = $(TRIVANE_FLOW_DIR)/constraint.sdc

export NUM_CORES = 2

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.6

# The platform's tracks miss the cell grid
export MAKE_TRACKS = $(TRIVANE_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(TRIVANE_FLOW_DIR)/fastroute.tcl

# Clock tree
# Liberty's fanout limit of 8 applies to the clock tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing is repaired after the tree by our own step, with the SDC read again on the built tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(TRIVANE_FLOW_DIR)/post_cts.tcl

# Decap cells are left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
