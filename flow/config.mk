SAR_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = sar
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(SAR_FLOW_DIR)/../rtl/sar.sv
export SDC_FILE = $(SAR_FLOW_DIR)/sar.sdc
export SYNTH_HDL_FRONTEND = slang

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# both corners repaired, each with its own liberty
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# clock tree within the liberty's fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# timing repaired after the tree is built, with the constraints read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SAR_FLOW_DIR)/post_cts.tcl
export SAR_SDC = $(SDC_FILE)

# tracks on the cells' grid
export MAKE_TRACKS = $(SAR_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(SAR_FLOW_DIR)/fastroute.tcl

# no decap cells in the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 1
export NUM_CORES = 2
