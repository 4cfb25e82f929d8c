# Self-test sequencer on sky130hd

export DESIGN_NAME = selftest
export PLATFORM    = sky130hd

PROJECT_DIR := $(abspath $(dir $(DESIGN_CONFIG))/..)

export VERILOG_FILES = $(PROJECT_DIR)/rtl/selftest.sv
export SDC_FILE      = $(PROJECT_DIR)/flow/constraint.sdc

# Timing corners
# The logic runs from vin (1.5 to 1.95 V), which these two libraries bracket.
KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v40.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Hold repair margin
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 30

# Router seed
export OR_SEED = 1
