export DESIGN_NAME = gouge_trim
export DESIGN_NICKNAME = gouge_trim
export PLATFORM = ihp-sg13g2

GOUGE_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
GOUGE_ROOT := $(abspath $(GOUGE_FLOW)/../..)

# sources
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(GOUGE_ROOT)/rtl/gouge_trim.sv $(GOUGE_ROOT)/rtl/trim_search.sv
export SDC_FILE = $(GOUGE_FLOW)/constraint.sdc

# the flow unsets SDC_FILE before the post-CTS hook, which reads this copy of the name
export GOUGE_SDC = $(SDC_FILE)

# repair against both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(GOUGE_FLOW)/make_tracks.tcl

# clock tree, held to the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(GOUGE_FLOW)/post_cts.tcl

# routing
export FASTROUTE_TCL = $(GOUGE_FLOW)/fastroute.tcl
export DETAILED_ROUTE_END_ITERATION = 64

# filler without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 1
