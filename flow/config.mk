# ==================================================================================================
# flow/config.mk
# Controller's design configuration for the stock flow
# ==================================================================================================
FLOW_CFG_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PAVSC_ROOT   := $(patsubst %/,%,$(dir $(FLOW_CFG_DIR)))
KIT_LIB      := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# ---- Design --------------------------------------------------------------------------------------
export DESIGN_NAME     = pavsc_ctrl
export DESIGN_NICKNAME = pavsc_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(PAVSC_ROOT)/rtl/pavsc_ctrl.sv
export SDC_FILE      = $(FLOW_CFG_DIR)/constraint.sdc
# slang front end for typedef enum and automatic functions
export SYNTH_HDL_FRONTEND = slang

# ---- Corners -------------------------------------------------------------------------------------
# Name both corners in CORNERS, because the flow otherwise repairs only one.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
# typical view for synthesis
export LIB_FILES      = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib

# ---- Floorplan and placement ---------------------------------------------------------------------
# core margin holds the platform's supply ring
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# ---- Clock tree ----------------------------------------------------------------------------------
# Keep at most 8 sinks a leaf buffer, because the Liberty's fanout limit of 8 binds the tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ---- Hold ----------------------------------------------------------------------------------------
# Repair hold to 0.1 ns above zero, so that the sign-off slack with the SDC's 5% derate stays
# positive at each corner.
export HOLD_SLACK_MARGIN = 0.1

# ---- Routing -------------------------------------------------------------------------------------
export MAKE_TRACKS   = $(FLOW_CFG_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_CFG_DIR)/fastroute.tcl

# Use plain fill only, because the kit's decap cells break Metal1 spacing (M1.b) beside wires.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
