# Test logic flow settings
flow_dir := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
project_dir := $(abspath $(flow_dir)/..)

# Design
export DESIGN_NAME = ulurx_test
export DESIGN_NICKNAME = ulurx_test
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(sort $(wildcard $(project_dir)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(flow_dir)/constraint.sdc

# Corners and repair margins
# Timing repair aims past zero (ns), because the final extraction left the fast
# corner's hold slack about 30 ps below the global-route estimate.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.05

# Floorplan and placement
export CORE_UTILIZATION = 50
export PLACE_DENSITY = 0.60

# Clock tree
# The kit's Liberty limits every pin to a fanout of 8, the clock tree too, so the
# leaves are clustered by 8 and the root is buffered every 100 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Clock after global routing
# The stock global route step writes its SDC after redefining the clock from its
# period alone, which drops the 950 ps low phase, so the constraints are read again
# just before that SDC is written.
export POST_GLOBAL_ROUTE_TCL = $(flow_dir)/constraint.sdc

# Routing
# An empty FASTROUTE_TCL keeps the platform's script out, so that the flow sets the
# layer adjustment from ROUTING_LAYER_ADJUSTMENT.
export MAKE_TRACKS = $(flow_dir)/tracks.tcl
export FASTROUTE_TCL =
export ROUTING_LAYER_ADJUSTMENT = 0.3

# Fill
# The filler is placed after detailed routing, and no router check follows it.
# Decap cells carry Metal1 inside the row, where it could meet a route, so only the
# plain fill cells are used.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
