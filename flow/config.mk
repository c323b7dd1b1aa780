# boucla_ctrl on sky130hd at 20 MHz

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = boucla_ctrl
export DESIGN_NICKNAME = boucla_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/boucla_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The kit's corners nearest to DVDD at 1.62 and 1.98 V
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan and placement
export CORE_UTILIZATION = 35
# At 0.55 the detailed router finished clean, but the check of the final database
# found one li1 marker (NS Metal) beside a cell pin. 0.50 leaves the pins more room.
export PLACE_DENSITY = 0.50

# Repair
# Hold is repaired to 100 ps, so that the fast corner keeps some margin after routing.
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100
