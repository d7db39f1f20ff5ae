# ==========================================================================
# config.mk: ORFS configuration of the sopsar_ctrl controller
# ==========================================================================
CTRL_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
CTRL_ROOT     := $(abspath $(CTRL_FLOW_DIR)/..)

# --------------------------------------------------------------------------
# Design
# --------------------------------------------------------------------------
export DESIGN_NAME        = sopsar_ctrl
export DESIGN_NICKNAME    = sopsar_ctrl
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(CTRL_ROOT)/rtl/sopsar_ctrl.sv
export SDC_FILE           = $(CTRL_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
# Yosys's own abc pass stays on: it flattens the popcount of th, which
# -noabc leaves as a chain of adders.
export SYNTH_ARGS         =

# --------------------------------------------------------------------------
# Corners
# --------------------------------------------------------------------------
# Repair runs against both kit corners at once. The margins cover the wire
# corners (11 % above and below nominal) that the final report adds.
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# --------------------------------------------------------------------------
# Floorplan
# --------------------------------------------------------------------------
# The stock power ring and its 75.6 um stripes need a core of about 100 um.
export DIE_AREA           = 0 0 140 140
export CORE_AREA          = 20 20 120 120
export PLACE_DENSITY      = 0.35
# Outputs are driven by their registers, inputs through buffers.
export BUFFER_PORTS_ARGS  = -inputs
export MAKE_TRACKS        = $(CTRL_FLOW_DIR)/tracks.tcl

# --------------------------------------------------------------------------
# Clock tree
# --------------------------------------------------------------------------
# Liberty limits every output to a fanout of 8, clock buffers included.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100
export PRE_CTS_TCL        = $(CTRL_FLOW_DIR)/gated_clocks.tcl

# --------------------------------------------------------------------------
# Route
# --------------------------------------------------------------------------
export FASTROUTE_TCL      = $(CTRL_FLOW_DIR)/fastroute.tcl
# Decap cells break rule M1.b, so fill cells only.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2

# --------------------------------------------------------------------------
# Run
# --------------------------------------------------------------------------
export NUM_CORES          = 2
export OR_SEED            = 1
