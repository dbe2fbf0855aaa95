export DESIGN_NAME     = cal_search
export DESIGN_NICKNAME = cal_search
export PLATFORM        = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/cal_search.sv
export SDC_FILE      = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Timing at the kit's slow and fast corners; the flow repairs both.
export SC_LIB_DIR     = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# About 60 cells: a small core, loosely placed so that routing is easy.
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.55
export CORE_MARGIN      = 2

export NUM_CORES = 2
