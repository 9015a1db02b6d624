FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = duntone_logic
export PLATFORM    = sky130hd

# Slang reads the RTL because the stock Verilog reader stops at the typed function clip()
export VERILOG_FILES      = $(PROJECT_DIR)/rtl/resonator.sv $(PROJECT_DIR)/rtl/duntone_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/duntone_logic.sdc

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# CORNERS
# The platform lists only the typical Liberty, so both corners are named here
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Hold is repaired with 0.1 ns to spare, which covers the difference between the flow's
# two-corner session and a check with one corner loaded
export HOLD_SLACK_MARGIN = 0.1

# REPORTS
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corners.tcl
