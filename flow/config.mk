export DESIGN_NAME = haald_ctrl
export DESIGN_NICKNAME = haald_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/haald_ctrl.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/haald_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# both corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05

# the power grid's TopMetal1 straps need a core of about 55 um or more
export DIE_AREA = 0 0 110 110
export CORE_AREA = 17.5 17.5 92.5 92.5
export PLACE_DENSITY = 0.3

# liberty's fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# the platform's tracks miss the cell grid
export MAKE_TRACKS = $(PROJECT_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# decap cells break the rules once routed, so only fillers are placed, ahead of detailed routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(PROJECT_ROOT)/flow/fill.tcl
