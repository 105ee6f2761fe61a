export DESIGN_NAME = test_port
export DESIGN_NICKNAME = test_port
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/test_port.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/test_port.sdc
export SYNTH_HDL_FRONTEND = slang

# the SDC sets its period through a variable, which the platform's own parse misses
export ABC_CLOCK_PERIOD_IN_PS = 100000

# floorplan
export DIE_AREA = 0 0 120 120
export CORE_AREA = 20 20 100 100
export PLACE_DENSITY = 0.5

# repair at both corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# clock tree within the cells' fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid
export MAKE_TRACKS = $(PROJECT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# fill
# The rows are filled with decap cells before global routing, because the kit's fill finds no
# room between the rails and plain filler cells leave Activ and Metal1 below the density minimum.
# The stock filler step after routing then finds no gap.
export PRE_GLOBAL_ROUTE_TCL = $(PROJECT_ROOT)/flow/decap_fill.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# The stock metal fill covers the core only. metal_fill.tcl fills the whole die in its place,
# because the kit's 4 um squares of Metal3 and Metal4 do not fit between the straps of the power ring.
export USE_FILL = 0
export POST_DENSITY_FILL_TCL = $(PROJECT_ROOT)/flow/metal_fill.tcl
