# FLOW_SOURCE is the run's own folder of copies, set by flow/run.tcl.
export DESIGN_NAME = ctrl
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES        = $(FLOW_SOURCE)/ctrl.sv
export VERILOG_INCLUDE_DIRS = $(FLOW_SOURCE)
export SYNTH_HDL_FRONTEND   = slang
export SDC_FILE             = $(FLOW_SOURCE)/ctrl.sdc
export ABC_CLOCK_PERIOD_IN_PS = 3800

# CORNERS
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.05

# FLOORPLAN
export CORE_UTILIZATION = 55
export PLACE_DENSITY    = 0.6
export MAKE_TRACKS      = $(FLOW_SOURCE)/tracks.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree's leaves too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
export FASTROUTE_TCL = $(FLOW_SOURCE)/fastroute.tcl

# Fill without the platform's decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
