# ============================================================================
# config.mk               OpenROAD flow settings of fuksa_ctrl
# ============================================================================

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
KIT_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME        = fuksa_ctrl
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(FLOW_DIR)/../rtl/fuksa_ctrl.sv
export SDC_FILE           = $(FLOW_DIR)/fuksa_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
export CORE_UTILIZATION   = 40
export CORE_ASPECT_RATIO  = 1
export PLACE_DENSITY      = 0.60

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
# The slowest and fastest libraries of the kit are both at -40 C, beyond the
# channel's 0 C to 70 C, because sky130_fd_sc_hd is slower cold than hot at
# 1.60 V. The kit has no library above 1.95 V, against the channel's 1.98 V.
# The flow repairs both corners, with a hold margin of 0.1 ns.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
