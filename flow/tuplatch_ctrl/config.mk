# tuplatch_ctrl on ihp-sg13g2 with the stock OpenROAD-flow-scripts

LOGIC_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = tuplatch_ctrl
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES      = $(LOGIC_FLOW_DIR)/../../rtl/tuplatch_ctrl.sv
export SDC_FILE           = $(LOGIC_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair at both extremes
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# The power ring needs a core of at least 100 um, 20 um inside the die.
export DIE_AREA      = 0 0 140 140
export CORE_AREA     = 20 20 120 120
export PLACE_DENSITY = 0.35

# Clock tree
# Liberty's fanout limit of 8 holds on the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
# The platform's tracks miss the cells' grid, so the design has tracks of its own. FASTROUTE_TCL is emptied so
# that the flow applies ROUTING_LAYER_ADJUSTMENT in place of the platform's 0.05.
export MAKE_TRACKS              = $(LOGIC_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL            =
export ROUTING_LAYER_ADJUSTMENT = 0.3

# Fill without decaps, which break Metal1 rules
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 2
export OR_SEED   = 42
