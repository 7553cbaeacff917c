SEQUENCER_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(SEQUENCER_DIR)/../..)
KIT_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = rf_sleep_sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/rf_sleep_sequencer.sv
export SDC_FILE = $(SEQUENCER_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
# ss_n40C_1v60 and ff_100C_1v95 stand for the project's ss_cold (1.62 V, -40 C)
# and ff_hot (1.98 V, 100 C), where the sleep delay chain was measured. 1v40
# would sit far below the macro's supply range. note that 1v95 is 30 mV short
# of ff_hot, so fast-corner delays read slightly long.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 25
export TNS_END_PERCENT = 100
