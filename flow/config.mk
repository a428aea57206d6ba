# ------------------------------------------------------------------------------------------
# config.mk    ORFS design configuration of victrip_cal
# ------------------------------------------------------------------------------------------
# Read by $(FLOW_HOME)/Makefile through DESIGN_CONFIG (flow/run.sh); paths from this file's
# folder, so that a copy of the project builds its own RTL.
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
KIT_LIB  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME        = victrip_cal
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(FLOW_DIR)/../rtl/victrip_cal.sv
export SDC_FILE           = $(FLOW_DIR)/victrip_cal.sdc
export SYNTH_HDL_FRONTEND = slang

# ---------------------------------------------------------------- corners
# The stock flow repairs one corner unless given two: the kit's Liberty, which flow/check.tcl
# times the result at. Hold is repaired to 0.1 ns, as the parasitics before routing are
# estimates.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# ---------------------------------------------------------------- floorplan and placement
# 125 sites by 16 rows (60 by 60.48 um): under 54 um of core each way the stock power grid
# has no room for its TopMetal straps (PDN-0185). 947 um2 of cells routed, 26 % of the core;
# the platform's margin of 17.5 um holds the ring.
export CORE_AREA     = 17.76 18.90 77.76 79.38
export DIE_AREA      = 0 0 95.52 98.28
export PLACE_DENSITY = 0.60

# ---------------------------------------------------------------- clock tree
# Liberty's fanout limit of 8 binds the tree: leaves of 8 sinks at most.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ---------------------------------------------------------------- routing
# The platform's tracks miss the cells' grid (flow/tracks.tcl).
export MAKE_TRACKS   = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# ---------------------------------------------------------------- finishing
# Fillers only: the decap cells' shapes are left out.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
