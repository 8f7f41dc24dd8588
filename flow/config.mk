FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = zaptrel_cal
export DESIGN_NICKNAME = zaptrel_cal
export PLATFORM = ihp-sg13g2
export NUM_CORES ?= 1

# The clock modules come from the kit-cell file, never from their behavioural models
export VERILOG_FILES = $(PROJECT_DIR)/rtl/zaptrel_cal.sv $(PROJECT_DIR)/rtl/zaptrel_cells.v
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60
# Timing-driven global placement crashed (signal 11) in its buffering pass.
export GPL_TIMING_DRIVEN = 0
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 holds on clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# Delay buffers that balance the gated trees against each other add to the
# sequencer clock's latency, which half-clock paths cannot afford.  The tree
# builder still inserts some with the derate at 0.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -distance_between_buffers $(CTS_BUF_DISTANCE) \
                  -sink_clustering_size $(CTS_CLUSTER_SIZE) -delay_buffer_derate 0

# ROUTING
# repair_timing after global routing stops on an assertion (RequiredCmp) with
# the decide clock, whose source path runs through the divider's latch.  The
# repair after the tree is the last one.
export SKIP_INCREMENTAL_REPAIR = 1
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# The kit's decap cells are left out of the fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
