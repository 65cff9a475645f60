export DESIGN_NAME = selector
export DESIGN_NICKNAME = selector
export PLATFORM = ihp-sg13g2

export NUM_CORES = 2

# the project's own netlist, the one simulated on transistors
export SYNTH_NETLIST_FILES = $(HAWDOR_ROOT)/build/selector/selector.v
export SDC_FILE = $(HAWDOR_ROOT)/flow/constraint.sdc

export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.4

# both corners repaired together
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.2
export SETUP_SLACK_MARGIN = 0.2

# fanout limit of 8 binds the tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid
export MAKE_TRACKS = $(HAWDOR_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(HAWDOR_ROOT)/flow/fastroute.tcl

# metal fill for the density rules, no decaps in the filler rows
export USE_FILL = 1
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
