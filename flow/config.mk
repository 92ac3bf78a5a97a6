FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = gaydpa_logic
export DESIGN_NICKNAME = gaydpa_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/code_register.sv \
                       $(PROJECT_DIR)/rtl/thermometer_decoder.sv \
                       $(PROJECT_DIR)/rtl/gaydpa_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# adders stay out of abc's ripple chains
export SYNTH_ARGS = -noabc

# slow and fast corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# floorplan
export DIE_AREA = 0 0 80 80
export CORE_AREA = 6 6 74 74
export PLACE_DENSITY = 0.50

export OR_SEED = 7
export NUM_CORES = 2
