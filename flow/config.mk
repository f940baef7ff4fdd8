# ==============================================================================
# config.mk  OpenROAD flow settings of the burst controller
# ==============================================================================
export DESIGN_NAME        = rastia_ctrl
export DESIGN_NICKNAME    = rastia_ctrl
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = rtl/rastia_ctrl.sv
export SDC_FILE           = flow/rastia_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# ---------------------------------------------------------------- corners
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1

# ---------------------------------------------------------------- floorplan
# The power ring needs a core of at least 100 um and 20 um around it. The core
# snaps inward to the rows, here to 104.6 um by 102.1 um.
export DIE_AREA           = 0 0 145 145
export CORE_AREA          = 20 20 125 125
export PLACE_DENSITY      = 0.65
export MAKE_TRACKS        = flow/make_tracks.tcl
export FASTROUTE_TCL      = flow/fastroute.tcl

# ---------------------------------------------------------------- clock tree
# Liberty's fanout limit of 8 binds the clock tree as well.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# ---------------------------------------------------------------- route
# The platform fills with decap cells too. They are left out here.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# ---------------------------------------------------------------- run
export NUM_CORES          = 2
export OR_SEED            = 42
