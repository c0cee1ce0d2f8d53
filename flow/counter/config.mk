# counter through the stock ORFS flow on ihp-sg13g2
COUNTER_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
COUNTER_ROOT := $(abspath $(COUNTER_FLOW_DIR)/../..)

export DESIGN_NAME = counter
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(COUNTER_ROOT)/rtl/counter.sv
export SDC_FILE = $(COUNTER_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# the SDC again after the tree, where SDC_FILE is no longer set
export COUNTER_SDC = $(SDC_FILE)

# The platform's TopMetal straps need a core wider than about 54 um, so the
# floorplan is fixed rather than taken from a utilisation.
export DIE_AREA = 0 0 120 120
export CORE_AREA = 20 20 100 100
export PLACE_DENSITY = 0.60

# The kit's own Liberty in place of the platform's older copy, the same files
# that counter_flow.py times afterwards. Both corners are repaired, with room
# for the 5% derate.
COUNTER_LIB_DIR = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export SLOW_LIB_FILES = $(COUNTER_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(COUNTER_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(COUNTER_LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES = $(TYP_LIB_FILES)
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Liberty's fanout limit of 8 binds the clock tree as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(COUNTER_FLOW_DIR)/post_cts.tcl

# tracks on the cells' own grid
export MAKE_TRACKS = $(COUNTER_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(COUNTER_FLOW_DIR)/fastroute.tcl

# filler without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
