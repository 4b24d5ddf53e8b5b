# ==============================================================================
# config.mk    ORFS configuration of waktrim_ctrl
# ==============================================================================
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

# ------------------------------------------------------------------ design
export DESIGN_NAME        = waktrim_ctrl
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(FLOW_DIR)/../rtl/waktrim_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/waktrim_ctrl.sdc

# ------------------------------------------------------------------ corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# ------------------------------------------------------------------ floorplan
# The platform's power ring needs a core of about 100 um, which 40% gives.
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY     = 0.60

# One free site beside every cell leaves the router room to reach the Metal1
# pins, and cut the flow's CPU time by about 15%.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
export MAKE_TRACKS       = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL     = $(FLOW_DIR)/fastroute.tcl

# Decap cells break rule M1.b in the kit's DRC deck.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# ------------------------------------------------------------------ clock tree
# Liberty limits fanout to 8, on the clock tree as well.
export CTS_CLUSTER_SIZE     = 8
export CTS_CLUSTER_DIAMETER = 50
export CTS_BUF_DISTANCE     = 100

# ------------------------------------------------------------------ repair
export HOLD_SLACK_MARGIN  = 0.10
export SETUP_SLACK_MARGIN = 0.10
export TNS_END_PERCENT    = 100
