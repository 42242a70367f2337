FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = rdphy_ctrl
export DESIGN_NICKNAME = rdphy
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(addprefix $(PROJECT_DIR)/,$(shell grep -v '^\s*$$' $(PROJECT_DIR)/rtl/rdphy.f))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/rdphy.sdc
export RDPHY_SDC = $(FLOW_DIR)/rdphy.sdc

# synthesis
export SYNTH_ARGS = -noabc
export ABC_AREA = 1

# timing at both ends of the kit
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.0

# floorplan and placement; the floorplan's timing repair gets nowhere on unbuffered reset and
# group nets and can run for many minutes, so synthesis buffers are only removed there
export REMOVE_ABC_BUFFERS = 1
export CORE_UTILIZATION = 40
export CORE_MARGIN = 20
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# one empty site either side of every cell, because pin access over rows of abutting cells took
# seven CPU minutes and the padded rows take under one
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# clock tree, limited by the kit's fanout of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# the stock arguments with latency balancing off: it put 46 delay buffers (2.3 ns) ahead of the
# FIFO's clock gates, behind their enables, and broke the gating checks
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
  -sink_clustering_size $(CTS_CLUSTER_SIZE) -distance_between_buffers $(CTS_BUF_DISTANCE) \
  -no_insertion_delay

# post-tree repair is done in the hook, with the tree's latencies in the constraints
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# routing and finishing
export POST_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/post_grt.tcl

# the stock arguments with a fixed seed, and the access points that global routing stored in the
# database instead of a second pin access
export DETAILED_ROUTE_ARGS = -or_seed 1 -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 \
  -no_pin_access

# antennas left after routing are repaired in the hook, which makes access points for the diodes
export SKIP_ANTENNA_REPAIR_POST_DRT = 1
export POST_DETAIL_ROUTE_TCL = $(FLOW_DIR)/post_drt.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL = 0

# no IR drop analysis and no metrics reports, because flow/timing.tcl times the routed design
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
export SKIP_REPORT_METRICS = 1
