export DESIGN_NAME = ganmatch_ctrl
export DESIGN_NICKNAME = ganmatch_ctrl
export PLATFORM = ihp-sg13g2

# SOURCES
export GANMATCH_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(abspath $(GANMATCH_FLOW_DIR)/../rtl/ganmatch_ctrl.sv)
export SDC_FILE = $(GANMATCH_FLOW_DIR)/constraint.sdc

# CORNERS
export CORNERS = slow fast
# The kit's Liberty is newer than the platform's copy, and timing is judged with it.
export KIT_LIB_DIR = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(GANMATCH_FLOW_DIR)/tracks.tcl

# PINS
# Pins stay off the left and right edges, where the ring's via stack at every row
# leaves a Metal3 escape too little room (one spacing error took the router 80 s).
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# CLOCK TREE
# The kit's Liberty allows a fanout of 8, which binds the tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTE
export FASTROUTE_TCL = $(GANMATCH_FLOW_DIR)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
