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
# Liberty limits every net to a fanout of 8, the clock tree's too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export HOLD_SLACK_MARGIN = 0.1

# routing
# The platform's tracks miss the cells' grid, which slows routing down.
export MAKE_TRACKS = $(ENCODER_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(ENCODER_FLOW)/fastroute.tcl

# Decap cells in the fill break the routed layout's rules, so the fill is filler cells only.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
