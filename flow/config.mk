export DESIGN_NAME = chcfg
export DESIGN_NICKNAME = chcfg
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(CHCFG_ROOT)/logic/chcfg.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(CHCFG_ROOT)/flow/chcfg.sdc

# slow and fast corners, repaired together
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(CHCFG_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(CHCFG_ROOT)/flow/fastroute.tcl

# liberty allows a fanout of 8, and the clock tree must keep it
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# fillers without the decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
