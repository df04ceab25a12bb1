# Front end flow settings

export DESIGN_NAME = dac_frontend
export DESIGN_NICKNAME = dac_frontend
export PLATFORM = sky130hd

export PROJECT_DIR := $(abspath $(dir $(DESIGN_CONFIG))..)
export VERILOG_FILES = $(PROJECT_DIR)/rtl/dac_frontend.sv
export SDC_FILE = $(PROJECT_DIR)/flow/dac_frontend.sdc
export ABC_CLOCK_PERIOD_IN_PS = 10000

# time both corners in every repair
KIT_LIBRARY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIBRARY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIBRARY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

# repair after the tree with the tree's latencies
# SDC_FILE is unset by then, so the hook reads the constraints under its own name.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_DIR)/flow/post_cts.tcl
export FRONTEND_SDC = $(SDC_FILE)

# floorplan for about ten flops and their port buffers
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5.52 5.44 44.62 43.52
export PLACE_DENSITY = 0.4

export NUM_CORES = 2
export OR_SEED = 1
