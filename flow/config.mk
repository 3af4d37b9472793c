# pa_seq on sg13g2_stdcell, stock ORFS flow
PROJECT_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export PLATFORM = ihp-sg13g2
export DESIGN_NAME = pa_seq
export DESIGN_NICKNAME = pa_seq

export VERILOG_FILES = $(PROJECT_DIR)/rtl/pa_seq.sv
export SDC_FILE = $(PROJECT_DIR)/flow/constraint.sdc

# timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# clock tree
# The Liberty fanout limit of 8 binds the clock tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Filler without decap cells is placed before detailed routing, so that the router
# works on the rows as they will be drawn. run.sh writes this script into the
# work folder.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(WORK_HOME)/place_fill.tcl
