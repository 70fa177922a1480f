# column_ctrl on ihp-sg13g2

# Design and sources, found from this file's folder
COLUMN_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
COLUMN_RTL := $(abspath $(COLUMN_FLOW)/../rtl)

export DESIGN_NAME = column_ctrl
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(addprefix $(COLUMN_RTL)/,column_seq.sv trim_search.sv trim_register.sv column_ctrl.sv)
export SYNTH_HDL_FRONTEND = slang

# One thread, which gives the same layout at every run and leaves the other cores to the benches
export NUM_CORES = 1

# Constraints, under a second name for the clock tree step, where SDC_FILE is unset
export SDC_FILE = $(COLUMN_FLOW)/column_ctrl.sdc
export COLUMN_CTRL_SDC = $(SDC_FILE)
export ABC_CLOCK_PERIOD_IN_PS = 40000

# Timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(COLUMN_FLOW)/make_tracks.tcl

# Clock tree, with leaves and the root inside the fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(COLUMN_FLOW)/post_cts.tcl

# Routing, and fillers without the decap cells
export FASTROUTE_TCL = $(COLUMN_FLOW)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(COLUMN_FLOW)/fill.tcl
