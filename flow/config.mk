# vq_logic on ASAP7

export PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export PLATFORM = asap7
export DESIGN_NAME = vq_logic
export DESIGN_NICKNAME = vq_logic

# Read the sources of rtl/vq_logic.f with the slang frontend
export VERILOG_FILES = $(addprefix $(PROJECT_ROOT)/,$(shell grep -v '^\s*\#' $(PROJECT_ROOT)/rtl/vq_logic.f))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_ROOT)/flow/constraints.sdc

# Synthesise on the slow Liberty, time and repair at both corners
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# Floorplan; two sites of padding each side of a cell ease the routers' pin access
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.55
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 2

# Timing repair
export HOLD_SLACK_MARGIN = 20
export SETUP_SLACK_MARGIN = 0

# One thread, since signoff runs benches side by side
export NUM_CORES = 1

# Activity for the power report, slack at each corner for the flow bench
export POST_FINAL_REPORT_TCL = $(PROJECT_ROOT)/flow/corners.tcl
export PRE_FINAL_REPORT_TCL = $(PROJECT_ROOT)/flow/activity.tcl
