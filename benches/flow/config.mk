export DESIGN_NAME = wavid_seq
export DESIGN_NICKNAME = wavid_seq
export PLATFORM = sky130hd

FLOW_CONFIG_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(abspath $(FLOW_CONFIG_DIR)../../rtl/wavid_seq.sv)
export SDC_FILE = $(FLOW_CONFIG_DIR)wavid_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# repaired at both corners together, the kit's nearest to 1.62 V, 85 C and 1.98 V, 0 C
HD_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(HD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export CORE_UTILIZATION = 45
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.65

# repair
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

export NUM_CORES ?= 2

export POST_FINAL_REPORT_TCL = $(FLOW_CONFIG_DIR)corner_slack.tcl
