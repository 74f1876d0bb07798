# ---------------------------------------------------------------------------
# config.mk  -  ORFS settings of the March controller
# ---------------------------------------------------------------------------

MARCH_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
MARCH_ROOT := $(abspath $(MARCH_DIR)/../..)

export DESIGN_NAME     = march_ctrl
export DESIGN_NICKNAME = march_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(MARCH_ROOT)/rtl/march_ctrl.sv
export SDC_FILE           = $(MARCH_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------

# The flow repairs one corner unless both are listed.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# ---------------------------------------------------------------------------
# Floorplan and placement
# ---------------------------------------------------------------------------

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# The platform's tracks miss the cell grid (0.48 by 0.42).
export MAKE_TRACKS   = $(MARCH_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(MARCH_DIR)/fastroute.tcl

# ---------------------------------------------------------------------------
# Clock tree
# ---------------------------------------------------------------------------

# Liberty's fanout limit of 8 binds the tree's leaves too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ---------------------------------------------------------------------------
# Fill
# ---------------------------------------------------------------------------

# fill cells only, no decaps
export FILL_CELLS = sg13g2_fill_8 sg13g2_fill_4 sg13g2_fill_2 sg13g2_fill_1
