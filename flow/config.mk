# stock OpenROAD-flow-scripts on sky130hd; scripts/flow.tcl runs it with
# WORK_HOME under build/
export PROJECT_HOME := $(realpath $(dir $(DESIGN_CONFIG))/..)
export LIB_HOME = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = baregm_ctrl
export DESIGN_NICKNAME = baregm_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_HOME)/rtl/baregm_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_HOME)/flow/constraint.sdc

# repair and report at both ends of the kit's corners: slow at 1.60 V, 100 C,
# fast at 1.95 V, -40 C (the supply is 1.62 to 1.98 V, -40 to 85 C)
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_HOME)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_HOME)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# about 30 cells: a 50 um core holds two straps of the grid each way
export DIE_AREA = 0 0 70 70
export CORE_AREA = 10 10 60 60
export PLACE_DENSITY = 0.5

export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.2
