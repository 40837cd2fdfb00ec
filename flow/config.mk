export DESIGN_NAME = dwa
export PLATFORM = ihp-sg13g2

PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/dwa.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# CORNERS
# The stock flow repairs only the corner it is given, so both library corners are loaded.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# CLOCK TREE
# The library's fanout limit of 8 holds on the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
# The platform's tracks miss the cells' grid. flow/flow.tcl writes this hook and the fill hook below.
export MAKE_TRACKS = $(WORK_HOME)/tracks.tcl
export FASTROUTE_TCL =
export ROUTING_LAYER_ADJUSTMENT = 0.3

# The global router's step writes a reference SDC and then makes the clock again without its
# waveform, which would move phase 2's falling edge to 50 ns. Sourcing the SDC after it restores it.
export POST_GLOBAL_ROUTE_TCL = $(PROJECT_ROOT)/flow/constraint.sdc

# FILL
# Decap cells are left out. The fill is placed before detailed routing, which then checks it.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(WORK_HOME)/fill.tcl
