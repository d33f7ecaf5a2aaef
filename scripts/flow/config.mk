# Wake-up sequencer through the stock ORFS flow on ihp-sg13g2
FLOW_CONFIG_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_CONFIG_DIR)/../..)

export DESIGN_NAME = wake_sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/wake_sequencer.sv
export SDC_FILE = $(FLOW_CONFIG_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Liberty corners
LIBERTY_DIR = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib

# The flow repairs hold with 0.1 ns in hand, because flow_sequencer.py
# judges it with a 5% derate that the flow does not apply
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 25
export CORE_MARGIN = 6
export PLACE_DENSITY = 0.6
export PDN_TCL = $(FLOW_CONFIG_DIR)/pdn.tcl

# ref_clk must reach the clock gate alone. The ports are not buffered, and
# the tree builder skips ref_clk because it has one sink, so the tree starts
# at the gate's output. flow_sequencer.py checks the routed net.
export DONT_BUFFER_PORTS = 1

# Clock tree, within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
export MAKE_TRACKS = $(FLOW_CONFIG_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_CONFIG_DIR)/fastroute.tcl

# Decaps carry Metal1 inside the cell, and fill is placed after detailed
# routing with no check after it, so the fill is plain fill cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 2
