# ============================================================================
# config.mk
# Stock OpenROAD flow settings for cal_sar on sky130hd
# ============================================================================

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
LIBERTY  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME        = cal_sar
export DESIGN_NICKNAME    = cal_sar
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(FLOW_DIR)../rtl/cal_sar.sv
export SDC_FILE           = $(FLOW_DIR)cal_sar.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
# The flow repairs setup at the slow corner and hold at the fast one. The
# slow Liberty is at 1.60 V, below the 1.62 V floor. The fastest one served
# is at 1.95 V, just under the 1.98 V ceiling, which the hold margin covers.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------
# Two met4 and two met5 straps of the stock grid fit across the core.
export DIE_AREA           = 0 0 70 70
export CORE_AREA          = 5.52 5.44 64.4 64.6
export PLACE_DENSITY      = 0.45

export OR_SEED            = 1
