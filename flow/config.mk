# vmc_ctrl on sky130hd

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = vmc_ctrl
export DESIGN_NICKNAME = vmc_ctrl
export PLATFORM = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv))
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Time and repair both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.05

# Floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.55

# Pad conb_1 before every legalisation
# A tie cell beside some cells breaks the kit's npc.2 rule.
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_CTS_TCL = $(FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/padding.tcl
