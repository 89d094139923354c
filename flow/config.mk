# ============================================================================
# config.mk    Stock flow settings of the tramp19 control logic
# ============================================================================
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME        = tramp19_ctrl
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(FLOW_DIR)/../rtl/tramp19_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# ----------------------------------------------------------------------------
# Timing corners
# ----------------------------------------------------------------------------
# vccd runs from 1.62 to 1.98 V over -40 to 85 C. The slow file at 1.60 V
# lies just outside that range. The kit's fastest files are at 1.95 V, so
# the fast corner falls 30 mV short of 1.98 V. The cells are slower cold on
# some arcs and hot on others at both voltages, so the routed block was
# timed at both temperatures. -40 C gave the smaller setup slack at 1.60 V, and
# 100 C the smaller hold slack at 1.95 V.
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib

export HOLD_SLACK_MARGIN = 0.1

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------
export CORE_UTILIZATION = 30
export CORE_MARGIN      = 4
export PLACE_DENSITY    = 0.6

export NUM_CORES = 2
