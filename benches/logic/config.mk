export DESIGN_NAME = trim_sar
export PLATFORM    = ihp-sg13g2

LOGIC_DIR := $(dir $(abspath $(DESIGN_CONFIG)))

export VERILOG_FILES = $(abspath $(LOGIC_DIR)../../rtl/trim_sar.sv)
export SDC_FILE      = $(LOGIC_DIR)trim_sar.sdc

# CORNERS
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.6

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
export MAKE_TRACKS   = $(LOGIC_DIR)make_tracks.tcl
export FASTROUTE_TCL = $(LOGIC_DIR)fastroute.tcl

# Plain filler, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
