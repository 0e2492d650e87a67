# klavo_ctrl through the stock ORFS flow on ihp-sg13g2
export KLAVO_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = klavo_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(abspath $(KLAVO_FLOW)/../rtl/klavo_ctrl.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(KLAVO_FLOW)/klavo_ctrl.sdc

# The flow drops SDC_FILE before clock tree synthesis, so the post-CTS hook
# finds the constraints under this name.
export KLAVO_SDC = $(KLAVO_FLOW)/klavo_ctrl.sdc

# Both corners in every repair, with the platform's slow and fast Liberty
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# Clock tree
# Liberty's fanout limit of 8 binds the tree, leaves and root alike.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(KLAVO_FLOW)/post_cts.tcl

# Routing
export MAKE_TRACKS = $(KLAVO_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(KLAVO_FLOW)/fastroute.tcl

# Fill runs after detailed routing and is not checked again, so the kit's
# decap cells are left out of it.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
