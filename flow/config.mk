# Stock flow settings of the decimator on ihp-sg13g2 (flow/run.py passes DESIGN_CONFIG and WORK_HOME)
FLOW_FOLDER := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = decim
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(FLOW_FOLDER)/../rtl/decim.sv
export SDC_FILE = $(FLOW_FOLDER)/decim.sdc
export SYNTH_HDL_FRONTEND = slang

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# both Liberty corners, so that repair sees the setup and the hold corner
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# the Liberty fanout limit of 8 holds in the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' own grid, and no decap cells in the fill
export MAKE_TRACKS = $(FLOW_FOLDER)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_FOLDER)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
