# Controller on the stock ORFS flow

CONTROLLER_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(CONTROLLER_DIR)/../..)

export DESIGN_NAME = controller
export DESIGN_NICKNAME = controller
export PLATFORM = ihp-sg13g2

# design sources
export VERILOG_FILES = $(PROJECT_DIR)/rtl/controller.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(CONTROLLER_DIR)/constraint.sdc

# The post-CTS script sources the SDC again, and SDC_FILE is unset by then.
export CONTROLLER_SDC = $(CONTROLLER_DIR)/constraint.sdc

# repair at both Liberty corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.15
export HOLD_SLACK_MARGIN = 0.1

# no high-drive buffers or inverters
# The select nets of the boost and the shifters fan out to every unit, and
# repair built their trees of sg13g2_buf_8 and _16, which charge with every
# decision. The smaller cells still close both corners.
export DONT_USE_CELLS += sg13g2_buf_8 sg13g2_buf_16 sg13g2_inv_8 sg13g2_inv_16

# no delay cells as port buffers
# The port buffering took sg13g2_dlygate4sd3_1 for the decision inputs and the
# CODE outputs, 0.7 ns each, on the half cycle from a decision to CODE. Repair
# finds no hold violation to mend with them.
export DONT_USE_CELLS += sg13g2_dlygate4sd1_1 sg13g2_dlygate4sd2_1 sg13g2_dlygate4sd3_1

# synthesis for area
# The area script leaves fewer cells to route, and repair still closes both
# corners.
export ABC_AREA = 1

# floorplan and placement
# A sparse core with a site of padding beside each cell leaves the detailed
# router fewer conflicts to mend, and those set the run time. The global
# placer raises the density to the uniform one that the padded cells fill.
export CORE_UTILIZATION = 45
export PLACE_DENSITY = 0.55
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# tracks on the cells' grid
export MAKE_TRACKS = $(CONTROLLER_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(CONTROLLER_DIR)/fastroute.tcl

# clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_BUF_CELL = sg13g2_buf_2

# When REGCLK's gate drove only its output pin, latency balancing put a chain
# of delay buffers ahead of it and hold repair then delayed the decision
# paths. The gated branches are alike, so the tree is built unbalanced.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
  -distance_between_buffers $(CTS_BUF_DISTANCE) -sink_clustering_size $(CTS_CLUSTER_SIZE) \
  -no_insertion_delay -buf_list $(CTS_BUF_CELL) -root_buf $(CTS_BUF_CELL) \
  -sink_clustering_buffer $(CTS_BUF_CELL) -dont_use_dummy_load

# Timing repair after CTS runs in the post-CTS script, after the SDC is read
# again with the built tree, in place of the stock step.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(CONTROLLER_DIR)/post_cts.tcl

# fill without decaps, placed before detailed routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(CONTROLLER_DIR)/pre_route.tcl
