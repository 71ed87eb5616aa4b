export DESIGN_NAME = reeva_ctrl
export DESIGN_NICKNAME = reeva_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(REEVA_ROOT)/rtl/reeva_ctrl.sv
export SDC_FILE = $(REEVA_ROOT)/flow/reeva_ctrl.sdc

# CORNERS
export CORNERS = slow fast

# FLOORPLAN
export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.6

# CLOCK TREE
# Liberty allows a fanout of 8, which binds the tree's leaves and its root too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export HOLD_SLACK_MARGIN = 0.1

# ROUTING
# Tracks on the cells' own grid, and a lighter layer adjustment, route in a third of
# the time of the platform's settings.
export MAKE_TRACKS = $(REEVA_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(REEVA_ROOT)/flow/fastroute.tcl

# Fill without the platform's decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# REPORTS
export POST_FINAL_REPORT_TCL = $(REEVA_ROOT)/flow/slack.tcl
