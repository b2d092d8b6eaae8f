FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_DIR)/..)
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = pixel_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/pixel_logic.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export CORNERS = slow fast

# floorplan
export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.55

# The platform's tracks miss the cells' grid, so Metal1 to Metal5 get the technology's pitches,
# 0.48 um across and 0.42 um up.
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# clock tree
# The kit's fanout limit of 8 holds on clock nets too, so leaves are clustered by eight and the
# root is buffered every 100 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The SDC is read again once the tree is built, to time the count clocks and the port budgets
# on the real latencies, and timing is repaired only then.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export LOGIC_SDC = $(SDC_FILE)
export HOLD_SLACK_MARGIN = 0.1

# routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# fill, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
