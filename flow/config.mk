# ============================================================================
# config.mk
# ORFS settings of the control logic on ihp-sg13g2
# ============================================================================

export DESIGN_NAME     = glowtap_ctrl
export DESIGN_NICKNAME = glowtap_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(sort $(wildcard $(GLOWTAP_ROOT)/rtl/*.sv))
export SDC_FILE           = $(GLOWTAP_ROOT)/flow/glowtap_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN  = 0.05

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

export CORE_UTILIZATION = 60
export PLACE_DENSITY    = 0.70
export MAKE_TRACKS      = $(GLOWTAP_ROOT)/flow/make_tracks.tcl

# Pins on the top and bottom edges only. On the left and right edges every
# Metal1 rail runs out to the ring through a via stack, and a Metal3 pin
# beside one held the detailed router on one spacing marker for 9 to 16
# iterations.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# One free site beside every cell, so that pin access treats each cell apart
# from its neighbours, which cuts its time from 120 s to 34 s
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# ----------------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------------

# Liberty's fanout limit of 8 binds the tree too
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(GLOWTAP_ROOT)/flow/post_cts.tcl
export GLOWTAP_SDC            = $(SDC_FILE)

# ----------------------------------------------------------------------------
# Routing and fill
# ----------------------------------------------------------------------------

export FASTROUTE_TCL = $(GLOWTAP_ROOT)/flow/fastroute.tcl

# Global routing's pin access stores the access points in the database, and
# the detailed router reads them there rather than compute them again.
export DETAILED_ROUTE_ARGS = -no_pin_access -verbose 1 -drc_report_iter_step 5

# Decap cells break M1.b beside the cells, so only plain fill is placed
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
