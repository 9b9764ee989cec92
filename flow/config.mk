export DESIGN_NAME     = rail_ctrl
export DESIGN_NICKNAME = rail_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/rail_ctrl.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# TIMING CORNERS
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# The stock power grid needs about 55 um of core width for its TopMetal1 straps.
export DIE_AREA      = 0 0 115 115
export CORE_AREA     = 20 20 95 95
export PLACE_DENSITY = 0.5

# Liberty's fanout limit of 8 binds the clock tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The platform's tracks miss the cells' grid: ours follow it (0.48 in x, 0.42 in y).
export MAKE_TRACKS   = $(PROJECT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# No decap cells in the fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
