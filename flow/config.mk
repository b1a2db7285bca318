# towlna_seq through the stock flow for ihp-sg13g2; TOWLNA_ROOT comes from flow/run.sh
export DESIGN_NAME = towlna_seq
export DESIGN_NICKNAME = towlna_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(TOWLNA_ROOT)/rtl/towlna_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(TOWLNA_ROOT)/flow/constraint.sdc
export TOWLNA_SDC = $(SDC_FILE)

# slow and fast corners in one session
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# The core must be wide enough for one TopMetal strap of the platform grid.
export DIE_AREA = 0 0 120 120
export CORE_AREA = 22.56 22.68 97.92 98.28
export PLACE_DENSITY = 0.5
export MAKE_TRACKS = $(TOWLNA_ROOT)/flow/make_tracks.tcl

# clock tree
# Liberty allows a fanout of 8, on the clock too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(TOWLNA_ROOT)/flow/post_cts.tcl

# route and finish
export FASTROUTE_TCL = $(TOWLNA_ROOT)/flow/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# worst slack at each corner, for flow/run.sh
export POST_FINAL_REPORT_TCL = $(TOWLNA_ROOT)/flow/corner_slack.tcl
