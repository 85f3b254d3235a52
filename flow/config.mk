export DESIGN_NAME = tx_logic
export DESIGN_NICKNAME = tx_logic
export PLATFORM = ihp-sg13g2

export FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(sort $(wildcard $(FLOW_DIR)/../rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/tx_logic.sdc
export TX_LOGIC_SDC = $(SDC_FILE)

# FLOORPLAN
# Routing uses a fifth of the tracks, and the detailed router's violations sit on Metal2 by
# the cells' pins. With one site of padding either side and a spread placement, pin access
# took 19 s instead of 164 s and detailed routing ended clean in 16 minutes.
export CORE_UTILIZATION ?= 40
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY ?= 0.45
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl

# TIMING CORNERS
export CORNERS = slow fast
# The routed clock reached the d registers 0.06 to 0.11 ns sooner than the flow's estimate at
# fast, so hold is repaired to 0.15 ns.
export HOLD_SLACK_MARGIN = 0.15
# The extracted routing moves a path by up to about 0.1 ns from the flow's estimate, so
# setup is repaired to 0.2 ns.
export SETUP_SLACK_MARGIN = 0.2

# CLOCK TREE
# The Liberty fanout limit of 8 binds the tree, so leaf clusters stay at 8 sinks.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export PRE_CTS_TCL = $(FLOW_DIR)/pre_cts.tcl
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
# The stock repair after the tree would run without the clk_word port clock (see pre_cts.tcl)
export SKIP_CTS_REPAIR_TIMING = 1

# ROUTING
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
