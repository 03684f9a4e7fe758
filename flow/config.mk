# ---------------------------------------------------------------------------
# config.mk : ORFS settings of escdrv_ctrl on sky130hd
# ---------------------------------------------------------------------------
FLOW_DIR    := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ---------------------------------------------------------------------------
# Design
# ---------------------------------------------------------------------------
export DESIGN_NAME        = escdrv_ctrl
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(abspath $(FLOW_DIR)/../rtl/escdrv_ctrl.sv)
export SDC_FILE           = $(FLOW_DIR)/escdrv_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# ---------------------------------------------------------------------------
# Timing corners
# ---------------------------------------------------------------------------
# Nearest Liberty to the project's slow (ss, 1.62 V, -40 C) and fast
# (ff, 1.98 V, 125 C) corners. Repair sees both, so hold is fixed at each.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1

# ---------------------------------------------------------------------------
# Floorplan and placement
# ---------------------------------------------------------------------------
export CORE_UTILIZATION   = 30
export PLACE_DENSITY      = 0.60
