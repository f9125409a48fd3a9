FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = wairx_seq
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES      = $(FLOW_DIR)/../rtl/wairx_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/wairx_seq.sdc

# CORNERS
# The flow repairs one corner unless both are listed.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# FLOORPLAN
export CORE_UTILIZATION = 20
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL    = $(FLOW_DIR)/fastroute.tcl

# No decap cells, so the gate-level netlist carries logic cells and fillers only
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# CLOCK TREE
# Liberty's fanout limit of 8 holds on the clock net too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# TIMING REPAIR
# Port delays count from the tree's mean arrival, so the tree is built first
# and the SDC is read again before repair (post_cts.tcl).
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export WAIRX_SEQ_SDC          = $(SDC_FILE)
export HOLD_SLACK_MARGIN      = 0.05
export SETUP_SLACK_MARGIN     = 0.05
