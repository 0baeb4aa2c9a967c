# ORFS design configuration of trim_search on ihp-sg13g2

TRIM_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export TRIM_FLOW_DIR

export DESIGN_NAME = trim_search
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(TRIM_FLOW_DIR)/../rtl/trim_search.sv
export SDC_FILE = $(TRIM_FLOW_DIR)/constraint.sdc

# corners
# The flow repairs at slow and fast, not only at one corner. Hold is repaired
# with 0.1 ns to spare, so that it stays met on the extracted parasitics.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(TRIM_FLOW_DIR)/make_tracks.tcl

# clock tree
# The Liberty fanout limit of 8 holds on clock nets too, so the leaves are
# clustered by 8 at most and the root is buffered every 100 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
export FASTROUTE_TCL = $(TRIM_FLOW_DIR)/fastroute.tcl

# The platform's list has decap cells, which are left out.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
