# ======================================================================
# config.mk  ORFS design configuration of dll_ctrl
# ======================================================================

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
KIT_LIB  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME     = dll_ctrl
export DESIGN_NICKNAME = dll_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(abspath $(FLOW_DIR)/../rtl/dll_ctrl.sv)
export SDC_FILE           = $(FLOW_DIR)/dll_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# SDC_FILE is unset after synthesis, so rc.tcl reads it under its own name
export DLL_SDC_FILE          = $(SDC_FILE)
export LAYER_PARASITICS_FILE = $(FLOW_DIR)/rc.tcl

# ----------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES      = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib

# ----------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------

# Metal2 access to neighbouring Metal1 pins dominates detailed routing, so
# the core is sparse and every cell keeps one free site on either side. At
# 40 % utilisation without padding, routing took about 2.5 times the CPU time.
export CORE_UTILIZATION                  = 20
export PLACE_DENSITY                     = 0.35
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

export MAKE_TRACKS   = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Decap cells break the kit's Metal1 rules, so the fill is filler only
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL   = 1

# ----------------------------------------------------------------------
# Clock tree and repair
# ----------------------------------------------------------------------

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.1

export OR_SEED = 1
