# ----------------------------------------------------------------------------------------------
# config.mk  OpenROAD flow settings for kaus2d_seq on ihp-sg13g2
# ----------------------------------------------------------------------------------------------

FLOW_DIR                      := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
KIT_LIB                       := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# ----------------------------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------------------------
export DESIGN_NAME            = kaus2d_seq
export DESIGN_NICKNAME        = kaus2d_seq
export PLATFORM               = ihp-sg13g2
export VERILOG_FILES          = $(FLOW_DIR)/../rtl/kaus2d_seq.sv
export SYNTH_HDL_FRONTEND     = slang
export SDC_FILE               = $(FLOW_DIR)/constraint.sdc

# POST_CTS_TCL reads the SDC again after the tree, when SDC_FILE is no longer set.
export KAUS2D_SDC             = $(SDC_FILE)

# ----------------------------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------------------------
export CORNERS                = slow fast
export SLOW_LIB_FILES         = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES         = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES          = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES              = $(TYP_LIB_FILES)

# ----------------------------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------------------------
# As small as the power ring allows, which wants a core of 100 um with 20 um of die around it
export DIE_AREA               = 0 0 140 140
export CORE_AREA              = 20 20 120 120
export PLACE_DENSITY          = 0.30
export MAKE_TRACKS            = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL          = $(FLOW_DIR)/fastroute.tcl

# ----------------------------------------------------------------------------------------------
# Clock tree and repair
# ----------------------------------------------------------------------------------------------
# The Liberty fanout limit of 8 binds the clock tree too, so leaf clusters stay at 8 or fewer.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export HOLD_SLACK_MARGIN      = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# ----------------------------------------------------------------------------------------------
# Route and finish
# ----------------------------------------------------------------------------------------------
# Fill without decap cells
export FILL_CELLS             = sg13g2_fill_1 sg13g2_fill_2
export OR_SEED                = 20261
