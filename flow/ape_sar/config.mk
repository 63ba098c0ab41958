export DESIGN_NAME = ape_sar
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(DESIGN_DIR)/../../rtl/ape_sar.sv
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc

# Yosys's own read_slang; no plugin is loaded
export SYNTH_HDL_FRONTEND = slang

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree's leaves too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
# The platform's tracks miss the cells' grid, so Metal1 to Metal5 get pitches of 0.48 um across and 0.42 um up,
# and global routing holds back 30% of each layer
export MAKE_TRACKS = $(DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# The platform's decap fillers are left out, since they go in after detailed routing and are never checked against it
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
