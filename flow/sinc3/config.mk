export DESIGN_NAME = sinc3
export PLATFORM = ihp-sg13g2

SINC3_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export VERILOG_FILES = $(SINC3_DIR)/../../rtl/sinc3.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SINC3_DIR)/constraint.sdc

# the flow clears SDC_FILE before clock tree synthesis, so the hook reads this one
export SINC3_SDC_FILE = $(SINC3_DIR)/constraint.sdc

# repair at both libraries, not only the one that synthesis maps to
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 45
export PLACE_DENSITY = 0.6

# the platform's tracks miss the cell grid
export MAKE_TRACKS = $(SINC3_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(SINC3_DIR)/fastroute.tcl

# liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# repair runs in the hook, after the constraints are read again with the tree built
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SINC3_DIR)/post_cts.tcl

# decap cells break rule M1.b of the kit's deck
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
