# sar_search on sky130hd through the stock flow, run by flow/run.py
FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = sar_search
export DESIGN_NICKNAME = sar_search
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)../rtl/sar_search.sv
export SDC_FILE = $(FLOW_DIR)constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# slow and fast corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

# 54 cells after synthesis. A low utilisation leaves the router room
# around the pins, which crowd a core this small.
export CORE_UTILIZATION = 30

# repair margins
export HOLD_SLACK_MARGIN = 0.15
export SETUP_SLACK_MARGIN = 0.5
export TNS_END_PERCENT = 100

# Timing is repaired once the tree is built, with the SDC read again so that
# the port budgets count from the tree's mean arrival.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)post_cts.tcl
export PRASUBHARMONIC_SDC = $(SDC_FILE)

# tie cell padding before every legalisation
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_DIR)padding.tcl
export PRE_CTS_TCL = $(FLOW_DIR)padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)padding.tcl
