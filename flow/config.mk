# ---------------------------------------------------------------------------
# config.mk   ORFS design configuration of the sequencer
# ---------------------------------------------------------------------------

SEQUENCER_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME        = sequencer
export DESIGN_NICKNAME    = sequencer
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(SEQUENCER_DIR)/../rtl/sequencer.sv
export SDC_FILE           = $(SEQUENCER_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------
export DIE_AREA           = 0 0 200 200
export CORE_AREA          = 20 20 180 180

# The platform's tracks miss the cells' grid.
export MAKE_TRACKS        = $(SEQUENCER_DIR)/make_tracks.tcl
export FASTROUTE_TCL      = $(SEQUENCER_DIR)/fastroute.tcl

# ---------------------------------------------------------------------------
# Clock tree and repair
# ---------------------------------------------------------------------------
# The library's fanout limit of 8 binds the clock tree too.
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.1
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# ---------------------------------------------------------------------------
# Finish
# ---------------------------------------------------------------------------
# no decap cells among the fillers
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
