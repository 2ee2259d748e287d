export DESIGN_NAME = lane_ctrl
export PLATFORM    = ihp-sg13g2

PROJECT_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
export WORK_HOME ?= $(PROJECT_DIR)/build/flow
export FLOW_VARIANT ?= base

# SOURCES
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(addprefix $(PROJECT_DIR)/rtl/,prbs7.sv hsframe.sv zcal.sv seq.sv regs.sv lane_ctrl.sv)
export SDC_FILE = $(PROJECT_DIR)/flow/lane_ctrl.sdc
export LANE_CTRL_SDC = $(SDC_FILE)

# CORNERS
# Repair runs against both kit corners at once. The typical view serves synthesis only.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05
# Setup repair works on the worst tenth of the failing endpoints only. That has been enough since cmp_q reaches a
# single flop (doc/notes/flow-cmp-q-depth.md), and repairing every endpoint once took 644 s at the clock tree stage.
export TNS_END_PERCENT = 10

# FLOORPLAN AND PLACEMENT
# A free site on either side of every cell leaves Metal2 room to reach the pins.
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
export MAKE_TRACKS = $(PROJECT_DIR)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_DIR)/flow/fastroute.tcl

# CLOCK TREE
# The Liberty fanout limit of 8 holds on the clock net as well, so leaf clusters stay at 8 sinks.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair after the tree runs in post_cts.tcl, where the port budgets can follow the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_DIR)/flow/post_cts.tcl

# FILL
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
