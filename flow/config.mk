# kp_tune on ihp-sg13g2: OpenROAD flow scripts' configuration (benches/flow.py runs it).
# FLOW_DIR is the folder this file is copied to (the flow's work folder, outside the sources).

export DESIGN_NAME     = kp_tune
export DESIGN_NICKNAME = kp_tune
export PLATFORM        = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(FLOW_DIR)/kp_tune.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# Repair at both ends of the library (signoff help closing): slow 1.08 V 125 C, fast 1.32 V -40 C.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# Hold repaired with 100 ps to spare, so that the last slack (after extraction) stays positive.
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.05

# About 60 cells: a small core, kept at 35 % so that the TopMetal stripes (13.6 um offset) and the
# ring fit, and the router has room.
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY    = 0.60

# Liberty's fanout limit of 8 binds the tree too: leaves of 8 at most, root buffers every 100 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid (0.48 x, 0.42 y, Metal1 to Metal5) and a global-route adjustment of 0.3.
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fill without decaps (signoff help closing); placed before detailed routing by the stock flow.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/fill_first.tcl

# Metal fill (Metal1 to TopMetal2, the platform's fill.json) after routing, so that the block's own
# metal densities meet the deck's global rules.
export USE_FILL = 1
