# ready_timer on sky130hd for the stock OpenROAD flow

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME = ready_timer
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/ready_timer.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# work, results, logs and reports
export WORK_HOME = $(PROJECT_DIR)/build/flow
export FLOW_VARIANT = base

# timing corners
# The platform has only the typical library, so the slow and fast ones, which
# bracket the 1.3 to 1.8 V rail, are taken from the PDK.
SC_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v28.lib
export FAST_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# typical library, read for the power figure alone
export TYPICAL_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__tt_025C_1v80.lib

# The flow estimates wires before routing, so hold is repaired with some margin
# over the extracted figure.
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# repeatable routing
export OR_SEED = 1
