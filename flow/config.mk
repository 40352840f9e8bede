BOMRELL_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = bomrell_ctrl
export PLATFORM    = ihp-sg13g2

# SOURCES
ifeq ($(strip $(BOMRELL_RTL)),)
  $(error BOMRELL_RTL is empty: run the flow through flow/flow.py)
endif
export VERILOG_FILES      = $(BOMRELL_RTL)
export SYNTH_HDL_FRONTEND = slang
export VERILOG_DEFINES    = -D SG13G2
export SDC_FILE           = $(BOMRELL_FLOW_DIR)/bomrell_ctrl.sdc
# ABC maps for area rather than speed. The whole-cycle paths keep their
# setup slack, and the speed script's larger cells and duplicates cost
# 0.44 mW of the logic's 5 mW.
export ABC_AREA           = 1

# CORNERS
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 55
export PLACE_DENSITY    = 0.65
export MAKE_TRACKS      = $(BOMRELL_FLOW_DIR)/make_tracks.tcl

# CLOCK TREE
# CTS_ARGS replaces every argument of clock_tree_synthesis, because the dummy
# loads can only be turned off there. Liberty allows a fanout of 8, and the
# tree is held to it like any net. sg13g2_buf_4 alone keeps the clock pins'
# slew near 0.11 ns at the slow library for a quarter of the power of a
# sg13g2_buf_16 tree.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
                  -sink_clustering_size 8 -sink_clustering_max_diameter 100 \
                  -distance_between_buffers 200 -buf_list sg13g2_buf_4 \
                  -dont_use_dummy_load

# ROUTING
export FASTROUTE_TCL        = $(BOMRELL_FLOW_DIR)/fastroute.tcl
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(BOMRELL_FLOW_DIR)/pre_route.tcl

# The flow's own repair after detailed routing cannot place a diode among the
# fillers, so post_route.tcl repairs antennas with the fillers taken out.
export SKIP_ANTENNA_REPAIR_POST_DRT = 1
export POST_DETAIL_ROUTE_TCL        = $(BOMRELL_FLOW_DIR)/post_route.tcl

# TIMING REPAIR
# Repair follows the worst path only. Once the worst slack is positive every
# path is met, and while it is not, the sweep over all failing endpoints took
# most of the flow's CPU time for no gain in the worst slack.
export SKIP_LAST_GASP   = 1
export TNS_END_PERCENT  = 0
