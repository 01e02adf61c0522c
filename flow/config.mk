# fb_fifo_ctrl through the stock flow, ihp-sg13g2
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = fb_fifo_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/fb_fifo_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
# The flow repairs only the corners it is given, so it gets both ends, with the platform's
# SLOW_LIB_FILES and FAST_LIB_FILES. Hold is repaired to 0.1 ns to leave room for the 5% derate
# of the sign-off timing, which the flow does not apply.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 40

# clock tree
# The kit's Liberty allows a fanout of 8, and the tree's leaves are held to it too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks and routing
# The platform's tracks miss the cells' grid. run_flow.py writes run-time copies of its track and
# FastRoute scripts with pitches of 0.48 (x) and 0.42 (y) on Metal1 to Metal5 and a layer
# adjustment of 0.3, and passes their folder as FLOW_RUN_DIR.
export MAKE_TRACKS = $(FLOW_RUN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_RUN_DIR)/fastroute.tcl

# fill
# No decap cells. The fill is placed before detailed routing, so the router checks it.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/fill_before_route.tcl
