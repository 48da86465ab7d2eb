# dwa_pointer on ihp-sg13g2

FLOW_PROJECT := $(realpath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME = dwa_pointer
export DESIGN_NICKNAME = dwa_pointer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_PROJECT)/rtl/dwa_pointer.sv
export SDC_FILE = $(FLOW_PROJECT)/flow/constraint.sdc

# slow and fast corners for repair and timing
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# synthesis
# A 40 ns clock leaves the logic far from critical, so it is mapped for area.
export ABC_AREA = 1

# floorplan and power grid
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
export PDN_TCL = $(FLOW_PROJECT)/flow/pdn.tcl

# placement
# The timing- and routability-driven passes took most of the flow's time and buy nothing here.
export GPL_TIMING_DRIVEN = 0
export GPL_ROUTABILITY_DRIVEN = 0

# clock tree
# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing tracks on the cells' grid
export MAKE_TRACKS = $(FLOW_PROJECT)/flow/make_tracks.tcl

# fillers without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# one thread, within the project's CPU share
export NUM_CORES = 1
