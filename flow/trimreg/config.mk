# zq_trim_reg through the kit's stock OpenROAD flow ($FLOW_HOME, platform ihp-sg13g2).
# Run by benches/trimreg_flow.py: make -C $FLOW_HOME DESIGN_CONFIG=<this file> WORK_HOME=... finish drc
# The flow's own `make lvs` fails as installed and is not run.
TRIMREG_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
TRIMREG_ROOT := $(abspath $(TRIMREG_DIR)/../..)

export DESIGN_NAME = zq_trim_reg
export DESIGN_NICKNAME = zq_trim_reg
export PLATFORM = ihp-sg13g2

# Yosys's own Verilog frontend infers latches with an asynchronous reset, which map to sg13g2_dlhrq_1
export VERILOG_FILES = $(TRIMREG_ROOT)/rtl/zq_trim_reg.sv
export SDC_FILE = $(TRIMREG_DIR)/constraint.sdc

# repair and report at the slow and the fast corner, with some hold margin
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# a 100 um square core inside the stock power ring, wide enough for the stock TopMetal straps
export DIE_AREA = 0 0 135 135
export CORE_AREA = 17.5 17.5 117.5 117.5
export PLACE_DENSITY = 0.6

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid, and a lighter layer adjustment for global routing
export MAKE_TRACKS = $(TRIMREG_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(TRIMREG_DIR)/fastroute.tcl

# no decap cells among the fillers
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
