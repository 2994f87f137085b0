# gemsa_seq through the kit's stock OpenROAD flow (read by flow/flow.sh, which sets GEMSA_ROOT).
export DESIGN_NAME = gemsa_seq
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES      = $(GEMSA_ROOT)/rtl/gemsa_seq.sv
export SDC_FILE           = $(GEMSA_ROOT)/flow/gemsa_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair and report at both ends, not at the typical corner alone
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# Fillers only: the decap cells break the kit's rules where they land after routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# The cells' fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid, and global routing with 30 % of each layer held back (the platform's 5 %)
export MAKE_TRACKS   = $(GEMSA_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(GEMSA_ROOT)/flow/fastroute.tcl

export POST_FINAL_REPORT_TCL = $(GEMSA_ROOT)/flow/corner_slack.tcl
