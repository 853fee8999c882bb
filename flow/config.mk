# tauwake_ctrl on ihp-sg13g2
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME     = tauwake_ctrl
export DESIGN_NICKNAME = tauwake_ctrl
export PLATFORM        = ihp-sg13g2

# sources, read by slang
export VERILOG_FILES      = $(sort $(wildcard $(FLOW_DIR)/../rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/tauwake_ctrl.sdc

# The flow forgets SDC_FILE before POST_CTS_TCL runs, so the hook gets its own name for it.
export TAUWAKE_SDC = $(FLOW_DIR)/tauwake_ctrl.sdc

# repair at both corners
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 55
export PLACE_DENSITY    = 0.70

# tracks on the cells' grid
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# one access point a pin, in both routers
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/pre_global_route.tcl
export DETAILED_ROUTE_ARGS  = -min_access_points 1 -droute_end_iter 64 -drc_report_iter_step 5 -verbose 1

# Liberty's fanout limit of 8 holds on the clock tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing is repaired after the tree in a hook, which reads the SDC again with the tree in place.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# fill without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
