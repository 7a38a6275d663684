export DESIGN_NAME = sink_logic
export PLATFORM = ihp-sg13g2

export PROJECT_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

# SOURCES
export VERILOG_FILES = $(PROJECT_FLOW_DIR)/../rtl/sink_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_FLOW_DIR)/sink_logic.sdc
export SINK_LOGIC_SDC = $(SDC_FILE)

# CORNERS
# The stock flow repairs one corner unless it is given both.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

# Tracks on the cells' grid, 0.48 um across and 0.42 um up on Metal1 to Metal5.
# The platform's own tracks miss that grid.
export MAKE_TRACKS = $(PROJECT_FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(PROJECT_FLOW_DIR)/fastroute.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 holds on the clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair after the tree runs in post_cts.tcl, once the SDC has been read
# again with the tree in place.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_FLOW_DIR)/post_cts.tcl

# FILL
# Fillers only. signoff's notes for this kit leave the decap cells out.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(PROJECT_FLOW_DIR)/pre_route.tcl
