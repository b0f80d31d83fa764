# pll_ctrl on ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
STDCELL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

ifeq ($(PDK_ROOT),)
  $(error PDK_ROOT is not set)
endif

export DESIGN_NAME = pll_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/pll_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Corners
# The flow repairs every corner it is given, so both extremes go in.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
# A sparse core keeps detailed routing, which takes most of the flow's CPU time, short.
export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.35
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# Clock tree
# Liberty's fanout limit of 8 holds on the clock nets too, so leaves take 8 sinks at most.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Route
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
# Decap cells break the kit's rule M1.b, so only fill cells go in
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Report
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl

export NUM_CORES = 2
