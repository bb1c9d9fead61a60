export DESIGN_NAME = pemwake_logic
export DESIGN_NICKNAME = pemwake_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(PEMWAKE_ROOT)/rtl/pemwake_logic.sv
export SDC_FILE = $(PEMWAKE_ROOT)/flow/constraint.sdc

# slow and fast liberty corners, each repaired by the flow
export LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# about 60 cells before hold repair, so a small square core
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.60

export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export POST_CTS_TCL = $(PEMWAKE_ROOT)/flow/post_cts.tcl
