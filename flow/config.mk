# ----------------------------------------------------------------------------
# config.mk  -  stock flow settings of the band-check counter
# ----------------------------------------------------------------------------
PROJECT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME        = sullcvco_bandcheck
export DESIGN_NICKNAME    = sullcvco_bandcheck
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(PROJECT)/rtl/sullcvco_bandcheck.sv
export SDC_FILE           = $(PROJECT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
export CORE_UTILIZATION   = 35
export PLACE_DENSITY      = 0.60
export NUM_CORES         ?= 2
