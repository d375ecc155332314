# ============================================================================
# config.mk  stock OpenROAD flow settings of the calibration controller
# ============================================================================
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)

# ----------------------------------------------------------------------------
# design
# ----------------------------------------------------------------------------
export DESIGN_NAME        = cal_ctrl
export DESIGN_NICKNAME    = cal_ctrl
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(ROOT_DIR)/rtl/cal_ctrl.sv
export SDC_FILE           = $(FLOW_DIR)/cal_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA           = 1

# ----------------------------------------------------------------------------
# corners
# ----------------------------------------------------------------------------
# The stock flow repairs a single corner unless it is given both views.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# Hold is repaired on global-route parasitics. After extraction the fast
# corner keeps about 0.09 ns of the 0.1 ns margin, on top of the SDC's uncertainty.
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0

# ----------------------------------------------------------------------------
# floorplan and placement
# ----------------------------------------------------------------------------
export CORE_UTILIZATION   = 35
export CORE_ASPECT_RATIO  = 1
export PLACE_DENSITY      = 0.60
export MAKE_TRACKS        = $(FLOW_DIR)/make_tracks.tcl

# ----------------------------------------------------------------------------
# clock tree
# ----------------------------------------------------------------------------
# Liberty's fanout limit of 8 holds on the clock nets as well.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# ----------------------------------------------------------------------------
# routing and finish
# ----------------------------------------------------------------------------
export FASTROUTE_TCL         = $(FLOW_DIR)/fastroute.tcl
# Decap cells are left out of the fill because they were not clean beside the routing.
export FILL_CELLS            = sg13g2_fill_1 sg13g2_fill_2
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
