# pavsc_ctrl through the stock OpenROAD-flow-scripts flow, platform ihp-sg13g2 (`make flow`).
# Paths are taken from this file's folder, so the flow can be started from anywhere.
FLOW_CFG_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PAVSC_ROOT   := $(patsubst %/,%,$(dir $(FLOW_CFG_DIR)))
KIT_LIB      := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME     = pavsc_ctrl
export DESIGN_NICKNAME = pavsc_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(PAVSC_ROOT)/rtl/pavsc_ctrl.sv
export SDC_FILE      = $(FLOW_CFG_DIR)/constraint.sdc
# SystemVerilog (typedef enum, automatic functions): Yosys's built-in slang front end
export SYNTH_HDL_FRONTEND = slang

# Timing at two corners, repaired at both: the kit's stock cells at 1.08 V, 125 C and at
# 1.32 V, -40 C (the controller's VDDL spans 1.08 to 1.32 V). The flow repairs one corner
# unless CORNERS names both. Synthesis maps with the typical view.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES      = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib

# A small die: about 70 flops and 300 cells; the core margin holds the platform's supply ring.
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# Clock tree: the Liberty's fanout limit of 8 binds the tree too, so at most 8 sinks a leaf
# buffer, and buffers along the root's wire.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Hold repaired to 0.1 ns above zero at both corners, so that the sign-off slack, one corner
# at a time with the SDC's 5% derate, stays positive.
export HOLD_SLACK_MARGIN = 0.1

# Tracks on the cells' grid, and less global-routing capacity a layer (see both files).
export MAKE_TRACKS   = $(FLOW_CFG_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_CFG_DIR)/fastroute.tcl

# Plain fill only: the kit's decap cells break Metal1 spacing (M1.b) beside routed wires.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
