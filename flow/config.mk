# ============================================================================
# config.mk                  ORFS configuration of dulna_cal
# ============================================================================
# Read by the stock flow through DESIGN_CONFIG. flow/run.tcl sets WORK_HOME
# and NUM_CORES, so every result stays under build/flow.

FLOW_DESIGN_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
KIT_LIB_DIR     := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

export DESIGN_NAME     = dulna_cal
export DESIGN_NICKNAME = dulna_cal
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DESIGN_DIR)/../rtl/dulna_cal.sv
export SDC_FILE      = $(FLOW_DESIGN_DIR)/constraint.sdc

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
# The kit's own Liberty, the same files that flow/run.tcl times the block
# with. The platform's copies are an older revision.

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(KIT_LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# Tracks on the cells' grid (site 0.48 um wide, rows of nine 0.42 um tracks)
export MAKE_TRACKS   = $(FLOW_DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DESIGN_DIR)/fastroute.tcl

# ----------------------------------------------------------------------------
# Clock tree and repair
# ----------------------------------------------------------------------------
# Liberty's fanout limit of 8 holds on the clock nets too, so no leaf
# cluster may exceed it, and the root is buffered every 100 um.

export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# Repair to 100 ps past zero, so the block keeps positive slack once the
# routed wires are extracted
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# ----------------------------------------------------------------------------
# Routing and fill
# ----------------------------------------------------------------------------
# Fill only: the platform's list adds decap cells, which do not fill cleanly

export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
