# rv_ctrl in the stock OpenROAD flow, ihp-sg13g2
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = rv_ctrl
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(FLOW_DIR)/../rtl/rv_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/rv_ctrl.sdc
# the flow unsets SDC_FILE before the post-CTS hook reads it again
export REDVANE_SDC = $(SDC_FILE)

# both corners loaded in every step, so repair sees slow setup and fast hold together
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 50
export PLACE_DENSITY = 0.7
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# Liberty's fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50
# Small clock buffers, because the tree leaks in power-down while EN holds the clock off. A tree of the
# default sg13g2_buf_8 leaked 14 nW of the logic's 95 nW in the typical Liberty, one of sg13g2_buf_2 4 nW.
export CTS_BUF_LIST = sg13g2_buf_2

# timing repair after the tree, from our own hook with the tree's latencies
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Plain fillers only, placed before detailed routing. Decaps would add microamps of gate leakage in
# power-down.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/fill.tcl
