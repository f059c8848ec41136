# ia_ctrl on the stock flow

export DESIGN_NAME = ia_ctrl
export DESIGN_NICKNAME = ia_ctrl
export PLATFORM = ihp-sg13g2

export IA_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export IA_ROOT := $(abspath $(IA_FLOW_DIR)/..)

# Sources and constraints
# The slang front end defines SYNTHESIS, so the RTL's synthesis branch is read.
export VERILOG_FILES = $(IA_ROOT)/rtl/ia_ctrl.sv
export SDC_FILE = $(IA_FLOW_DIR)/ia_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# Library corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# The power ring of the platform needs a core of about 100 um with 20 um
# around it, far more than the cells need.
export DIE_AREA = 0 0 150 150
export CORE_AREA = 20 20 130 130
export PLACE_DENSITY = 0.6

# Clock tree
# The Liberty fanout limit of 8 also binds the tree's leaves.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing grid
export MAKE_TRACKS = $(IA_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(IA_FLOW_DIR)/fastroute.tcl

# Fill without decap, because decap cells break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 1
