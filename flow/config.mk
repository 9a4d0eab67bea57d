# =============================================================================
# config.mk                ORFS design configuration of alrix_ctrl
# =============================================================================

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT     := $(abspath $(FLOW_DIR)/..)

# -----------------------------------------------------------------------------
# Design
# -----------------------------------------------------------------------------

export DESIGN_NAME        = alrix_ctrl
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(sort $(filter-out %_cosim.sv,$(wildcard $(ROOT)/rtl/*.sv)))
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------

export CORNERS = slow fast

# -----------------------------------------------------------------------------
# Floorplan and placement
# -----------------------------------------------------------------------------

# A site of padding each side eases pin access on Metal2. The placer raises
# the density to what the padded cells need (0.78 and then 0.73), and a
# density of 0.80 from the start left 12 ps of setup slack at slow, not 87.
export CORE_UTILIZATION                   = 55
export PLACE_DENSITY                      = 0.65
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# The core ring's via stacks fill Metal2 to Metal5 at every row on the left and
# right edges, where a pin on Metal3 left the router one stubborn spacing
# error for 16 iterations. Pins go on the top and bottom edges instead.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# Tracks on the cells' grid of 0.48 by 0.42 um, which the platform's miss, and
# 30 % of each layer held back in global routing for the detailed router
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# -----------------------------------------------------------------------------
# Clock tree and timing repair
# -----------------------------------------------------------------------------

# Liberty limits fanout to 8, and that binds the clock tree's leaves too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Leaves of eight sinks need no buf_16, which the builder otherwise picks
export CTS_BUF_LIST = sg13g2_buf_2 sg13g2_buf_4 sg13g2_buf_8

# Timing repair after the tree runs in the hook, once the SDC has been read
# again against the built tree. ORFS has unset SDC_FILE by then.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export ALRIX_SDC              = $(SDC_FILE)

export HOLD_SLACK_MARGIN  = 0.10
export SETUP_SLACK_MARGIN = 0.05

# Wire RC and the SDC's derates, sourced after the SDC in every stage
export LAYER_PARASITICS_FILE = $(FLOW_DIR)/setrc.tcl

# -----------------------------------------------------------------------------
# Filler
# -----------------------------------------------------------------------------

# ORFS places filler after detailed routing, and the decap cells carry Metal1
# inside the row, which routes already laid there would short
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
