export DESIGN_NAME = tfc_ctrl
export DESIGN_NICKNAME = tfc_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/tfc_ctrl.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/tfc_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc

# CORNERS
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6
export OR_SEED = 1
