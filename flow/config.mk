FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
RTL_DIR := $(abspath $(FLOW_DIR)/../rtl)

# DESIGN
export DESIGN_NAME = pll_ctrl
export PLATFORM = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(RTL_DIR)/reset_sync.sv $(RTL_DIR)/div_edge_counter.sv $(RTL_DIR)/pll_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# The div_clk domain is the tighter one, so ABC maps for its period.
export ABC_CLOCK_PERIOD_IN_PS = 8889

# CORNERS
# SLOW_LIB_FILES and FAST_LIB_FILES come from the platform.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 45
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 holds on the clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export POST_DETAIL_ROUTE_TCL = $(FLOW_DIR)/unrouted.tcl

# The fill goes in after detailed routing, which never sees it. The decap cells carry Metal1 inside
# the row, so only fill cells, which have just the rails, are used.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
