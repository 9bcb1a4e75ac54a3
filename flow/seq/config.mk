# lacspin_seq in the kit's stock OpenROAD flow, with every file it reads beside this one
SEQ_FLOW := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = lacspin_seq
export PLATFORM    = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(SEQ_FLOW)/lacspin_seq.sv
export SDC_FILE      = $(SEQ_FLOW)/constraint.sdc

# timing repair at both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

# The Liberty fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid and a lighter layer adjustment
export MAKE_TRACKS   = $(SEQ_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(SEQ_FLOW)/fastroute.tcl
