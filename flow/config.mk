# The run folder under build/ holds the copies that NOTALO_FLOW_DIR names
export DESIGN_NAME = notalo_cal
export DESIGN_NICKNAME = notalo_cal
export PLATFORM = sky130hd

export VERILOG_FILES = $(NOTALO_FLOW_DIR)/notalo_cal.sv
export SDC_FILE = $(NOTALO_FLOW_DIR)/notalo_cal.sdc

# CORNERS
# Slow at the logic supply's 1.62 V floor and 100 C, fast at its 1.98 V ceiling and -40 C, the
# nearest views the kit has
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# FLOORPLAN
export DIE_AREA = 0 0 70 70
export CORE_AREA = 10 10 60 60
export PLACE_DENSITY = 0.5

export TNS_END_PERCENT = 100
