export DESIGN_NAME = encoder
export PLATFORM = ihp-sg13g2

ENCODER_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
ENCODER_ROOT := $(abspath $(ENCODER_FLOW)/../..)

export VERILOG_FILES = $(ENCODER_ROOT)/rtl/encoder.sv
export SDC_FILE = $(ENCODER_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.65

# clock tree
# the leaves take at most 8 sinks and the root gets a buffer distance, since Liberty limits every
# net, the clock tree's too, to a fanout of 8.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export HOLD_SLACK_MARGIN = 0.1

# routing
# the tracks follow the cells' grid, which the platform's tracks miss, and global routing keeps 30 %
# of each layer free.
export MAKE_TRACKS = $(ENCODER_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(ENCODER_FLOW)/fastroute.tcl

# fill
# the fill after routing takes no decap cells, which are clean only when placed before detailed
# routing.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
