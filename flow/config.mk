export DESIGN_NAME = gibrel_logic
export DESIGN_NICKNAME = gibrel_logic
export PLATFORM = ihp-sg13g2

project := $(abspath $(dir $(DESIGN_CONFIG))..)
export VERILOG_FILES = $(addprefix $(project)/rtl/,gibrel_logic.sv gibrel_seq.sv gibrel_ready.sv)
export SDC_FILE = $(project)/flow/constraint.sdc

# the kit's own Liberty, both corners repaired
liberty := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell
export CORNERS = slow fast
export SLOW_LIB_FILES = $(liberty)_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(liberty)_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6

# Liberty's fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing on the cells' grid
export MAKE_TRACKS = $(project)/flow/tracks.tcl
export FASTROUTE_TCL = $(project)/flow/fastroute.tcl

# no decap cells in the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
