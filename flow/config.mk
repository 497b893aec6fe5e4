FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = carmine_sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/carmine_sequencer.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The SDC is in ns, and ORFS reads its period as ps.
export ABC_CLOCK_PERIOD_IN_PS = 50000

# CORNERS
# The cold ends are the worse ones here: ss is slower at -40 C than at 100 C at 1.6 V.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export DIE_AREA = 0 0 90 90
export CORE_AREA = 10.12 10.88 79.58 78.88
export PLACE_DENSITY = 0.5

# CLOCK TREE
# The fanout limit of the SDC binds the tree's leaves too.
export CTS_CLUSTER_SIZE = 10

# TIMING REPAIR
# Input budgets move onto the clock tree once it exists, so timing is repaired
# after CTS by our own script, which reads the SDC again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export SEQUENCER_SDC = $(SDC_FILE)
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# CONB_1 PADDING
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_CTS_TCL = $(FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/padding.tcl

# ROUTING
export DETAILED_ROUTE_END_ITERATION = 30
export NUM_CORES ?= 2
