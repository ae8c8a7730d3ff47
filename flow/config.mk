# ==============================================================================
# config.mk            bw_ctrl in the stock flow on sky130hd
# ==============================================================================

CONTROLLER_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
STANDARD_CELLS  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = bw_ctrl
export PLATFORM    = sky130hd

export VERILOG_FILES      = $(CONTROLLER_FLOW)/../rtl/bw_ctrl.sv
export SDC_FILE           = $(CONTROLLER_FLOW)/bw_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# The kit's nearest views, at 1.60 V and 100 C and at 1.95 V and -40 C,
# lie just outside the macro's 1.7 to 1.9 V and -40 to 85 C.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(STANDARD_CELLS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(STANDARD_CELLS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN = 0.2

# Floorplan
export CORE_UTILIZATION = 40
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.55

export NUM_CORES = 1
