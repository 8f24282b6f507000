# =============================================================================
# config.mk  Stock OpenROAD flow settings of sbpll_ctrl
# =============================================================================

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)
LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME        = sbpll_ctrl
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(ROOT_DIR)/rtl/sbpll_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/sbpll_ctrl.sdc

# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------

export DIE_AREA           = 0 0 200 200
export CORE_AREA          = 10 10 190 190
export PLACE_DENSITY      = 0.55

# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------

# The kit has no 125 C Liberty, so the slow corner is 1.60 V at 100 C, whose
# supply lies 0.11 V under the specification's least.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.1
