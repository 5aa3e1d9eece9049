export DESIGN_NAME = amrix_seq
export PLATFORM = ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES = $(FLOW_DIR)/../rtl/amrix_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# The command catchers load asynchronously, which needs a flip-flop with set and reset. The
# stock mapping takes no such kit cell, so every flip-flop is mapped here, the catchers to the
# scan flip-flop, which has both.
export DFF_MAP_FILE = $(FLOW_DIR)/cells_dff.v

# both liberty corners, so repair and the final slack see each
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# One thread. With every core, each global placement of these 68 cells took 24 s on a
# machine shared with simulations, against under a second on one.
export NUM_CORES = 1

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

# liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The platform's tracks miss the cell grid, so every routing layer up to Metal5 gets tracks on
# the site pitches, with a layer adjustment of 0.3.
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# fillers only, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
