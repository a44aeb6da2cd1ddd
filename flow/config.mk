# Row sequencer through the stock flow on ihp-sg13g2

export PLATFORM    = ihp-sg13g2
export DESIGN_NAME = sequencer

export VERILOG_FILES = $(realpath $(DESIGN_DIR)/../rtl/sequencer.sv)
export SDC_FILE      = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# At 500 ns the paths are short, so we map for area
export ABC_AREA = 1

# Slow and fast Liberty, repaired together
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# The power ring sits between die and core, so the core keeps 20 um clear of the die edge.
# Its corners lie on the 0.48 um site and 3.78 um row grid.
export DIE_AREA  = 0 0 145 145
export CORE_AREA = 20.16 22.68 120.48 124.74
export PLACE_DENSITY = 0.65

# Clock tree
# Liberty's fanout limit of 8 holds on the clock net too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
# The platform's tracks miss the cell grid. Ours follow the 0.48 um site and 0.42 um row pitch.
export MAKE_TRACKS   = $(DESIGN_DIR)/tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# Decap cells break rule M1.b, so only plain fill goes in the gaps.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 1
