# hf_ctrl stock-flow configuration

export HAYFUSE_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = hf_ctrl
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES      = $(abspath $(HAYFUSE_FLOW)/../rtl/hf_ctrl.sv)
export SDC_FILE           = $(HAYFUSE_FLOW)/hf_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# Floorplan and placement
export CORE_UTILIZATION = 50
export PLACE_DENSITY    = 0.70

# Repair at both corners
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.2

# The Liberty fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' own grid, which routes in a third of the time
export MAKE_TRACKS   = $(HAYFUSE_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(HAYFUSE_FLOW)/fastroute.tcl

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
