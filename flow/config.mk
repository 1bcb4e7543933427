# orit_pair, the pair's two orit_cal, on the kit's stock flow
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = orit_pair
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES      = $(FLOW_DIR)/../rtl/orit_pair.sv $(FLOW_DIR)/../rtl/orit_cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/orit_pair.sdc

# The SDC is sourced again after the clock tree, when the flow has already unset SDC_FILE.
export ORIT_SDC_FILE = $(FLOW_DIR)/orit_pair.sdc

export NUM_CORES = 2

# both corners repaired
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.6

# clock tree
# Liberty's fanout limit of 8 binds the tree as well, so leaves take at most 8 sinks.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
# CTS_ARGS replaces the flow's own arguments, so the two above are repeated in it. Dummy loads
# are left out: their outputs float, and the slack bench takes an unannotated driver as incomplete
# parasitics.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -distance_between_buffers $(CTS_BUF_DISTANCE) -sink_clustering_size $(CTS_CLUSTER_SIZE) -dont_use_dummy_load

# Timing repair moves to post_cts.tcl, after the SDC is read again on the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# routing
# The platform's tracks miss the cells' 0.48 by 0.42 grid.
export MAKE_TRACKS   = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fill goes in after detailed routing, where a decap's inner Metal1 would short the routes, so fill cells only.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
