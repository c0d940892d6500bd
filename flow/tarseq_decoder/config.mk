# ORFS configuration of the decoder on ihp-sg13g2
DECODER_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
REPO_ROOT := $(abspath $(DECODER_DIR)/../..)
STDCELL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = tarseq_decoder
export PLATFORM = ihp-sg13g2

# Sources
export VERILOG_FILES = $(REPO_ROOT)/rtl/tarseq_decoder.sv
export VERILOG_INCLUDE_DIRS = $(REPO_ROOT)/rtl
export SDC_FILE = $(DECODER_DIR)/tarseq_decoder.sdc
export SYNTH_HDL_FRONTEND = slang

# SDC_FILE is gone by the time the CTS hook runs, so the hook reads this one
export DECODER_SDC = $(SDC_FILE)

# The rank compare has half a cycle
export ABC_CLOCK_PERIOD_IN_PS = 5000

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.50
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
export MAKE_TRACKS = $(DECODER_DIR)/make_tracks.tcl

# Clock tree
# The kit's fanout limit of 8 binds the tree too, so leaf clusters stay at 8.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DECODER_DIR)/post_cts.tcl

# Routing
export FASTROUTE_TCL = $(DECODER_DIR)/fastroute.tcl
export PRE_GLOBAL_ROUTE_TCL = $(DECODER_DIR)/pre_global_route.tcl

# With the default of three access points a pin, pin access and the first
# routing pass took twice as long or more on the flop and mux rows. One point
# a pin routes cleanly, and the hook does the same before global routing.
export DETAILED_ROUTE_ARGS = -min_access_points 1 -droute_end_iter 64 -drc_report_iter_step 5 -verbose 1

# Fill without the kit's decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# One thread a step. The whole flow took 686 CPU-seconds on two threads and 535 on one,
# and gave the same placement, routed DEF and SPEF (all but the SPEF's date), so the
# slacks are the same. It is not on the sign-off's longest chain of runs.
export NUM_CORES = 1
