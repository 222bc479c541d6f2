# ==============================================================================
# config.mk        Encoder settings for the ihp-sg13g2 flow
# ==============================================================================
ENCODER_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(ENCODER_DIR)/../..)
STDCELL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------
export DESIGN_NAME        = nectar_encoder
export DESIGN_NICKNAME    = nectar_encoder
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(PROJECT_DIR)/rtl/nectar_encoder.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(ENCODER_DIR)/constraint.sdc
export NUM_CORES          = 2

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES      = $(STDCELL_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES          = $(TYP_LIB_FILES)

# Repair past zero, as sign-off derates every delay by 5%
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.1

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------
export CORE_UTILIZATION   = 35
export PLACE_DENSITY      = 0.60
export MAKE_TRACKS        = $(ENCODER_DIR)/make_tracks.tcl

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------
# Keep leaves and root within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# ------------------------------------------------------------------------------
# Routing and fill
# ------------------------------------------------------------------------------
export FASTROUTE_TCL      = $(ENCODER_DIR)/fastroute.tcl

# Filler cells alone, no decap cells
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
