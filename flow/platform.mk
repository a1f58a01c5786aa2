# =============================================================================
# platform.mk  ihp-sg13g2 settings shared by both logic flows
# =============================================================================

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT     := $(abspath $(FLOW_DIR)/..)
KIT_LIB  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export PLATFORM  = ihp-sg13g2
export WORK_HOME = $(ROOT)/build/flow/$(DESIGN_NAME)

# -----------------------------------------------------------------------------
# Tools
# -----------------------------------------------------------------------------
# The stock flow looks for its own builds beside FLOW_HOME; the machine has
# them on PATH. One OpenROAD thread, so that both flows share the cores.

export OPENROAD_EXE := $(shell command -v openroad)
export OPENSTA_EXE  := $(shell command -v sta)
export YOSYS_EXE    := $(shell command -v yosys)
export KLAYOUT_CMD  := $(shell command -v klayout)
export NUM_CORES     = 1

# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------

export CORNERS        = slow fast
export LIB_FILES      = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib

# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------
# The stock power grid needs room for its TopMetal1 and TopMetal2 rings and
# straps. A core sized by 30% utilisation stopped the grid (PDN-0185), so
# the tiny logic gets a 110 um core with 20 um of margin in a 150 um die.

export DIE_AREA    = 0 0 150 150
export CORE_AREA   = 20 20 130 130
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# -----------------------------------------------------------------------------
# Clock tree and repair
# -----------------------------------------------------------------------------
# Liberty's fanout limit of 8 binds the tree's leaves and root as well.
# Timing repair after the tree runs in POST_CTS_TCL against the block's SDC,
# which global routing reads again before its own repair.

export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export HOLD_SLACK_MARGIN      = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export PRE_GLOBAL_ROUTE_TCL   = $(FLOW_DIR)/constraints.tcl
export BLOCK_SDC              = $(SDC_FILE)

# -----------------------------------------------------------------------------
# Routing and fill
# -----------------------------------------------------------------------------
# Fill goes in after detailed routing, and the decap cells hold Metal1 inside
# the cell that would lie over signal wires, so fill is without them.

export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2
