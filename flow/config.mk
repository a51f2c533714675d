export DESIGN_NAME = ones_counter
export DESIGN_NICKNAME = ones_counter
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/ones_counter.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# The stock flow repairs hold to this margin, so that the fast corner keeps positive hold slack
# once the 5 % derate is on.
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# The power ring needs a core of 100 um or more, placed 20 um inside the die. Both boxes lie on
# the site grid (0.48 um by 3.78 um), so the floorplan does not shift the core.
export DIE_AREA = 0 0 141.12 147.42
export CORE_AREA = 20.16 22.68 120.96 124.74
export MAKE_TRACKS = $(DESIGN_DIR)/make_tracks.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 holds for the clock nets too. A buffer every 100 um, about the core's
# width, lies inside the 50 to 200 um that builds a root tree on this platform.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
# Decap cells break rule M1.b, so the rows get fill cells alone. They are placed ahead of the
# router, so that its checks cover them.
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
export PRE_DETAIL_ROUTE_TCL = $(DESIGN_DIR)/fill_rows.tcl
export OR_SEED = 1
