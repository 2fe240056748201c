# ------------------------------------------------------------------------------------------------
# config.mk: OpenROAD flow settings of the trim register
# ------------------------------------------------------------------------------------------------
# The flow runs on a copy of rtl/ and flow/ (python3 -m waitra.flow), so every path counts from
# the folder of this file
FLOW_DIR    := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
DESIGN_ROOT := $(abspath $(FLOW_DIR)/..)
KIT_LIB     := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# ---- design ----
export DESIGN_NAME       = trim_reg
export PLATFORM          = ihp-sg13g2
export VERILOG_FILES     = $(DESIGN_ROOT)/rtl/trim_reg.sv
export SDC_FILE          = $(FLOW_DIR)/trim_reg.sdc

# ---- corners ----
# The stock flow repairs one corner unless both are named
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# ---- floorplan ----
# The die keeps 19 um beside the core for the platform's TopMetal rings (17.5 um)
export DIE_AREA          = 0 0 99.36 98.28
export CORE_AREA         = 19.20 18.90 80.16 79.38
export PLACE_DENSITY     = 0.60
export MAKE_TRACKS       = $(FLOW_DIR)/make_tracks.tcl

# ---- clock tree ----
# Liberty's fanout limit of 8 binds the clock tree as well
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100

# ---- routing ----
export FASTROUTE_TCL     = $(FLOW_DIR)/fastroute.tcl

# Fill without decap cells, placed ahead of detailed routing so that the router sees them
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/fill.tcl
