FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = carmine_sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/carmine_sequencer.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The SDC is in ns, and ORFS reads its period as ps.
export ABC_CLOCK_PERIOD_IN_PS = 25000

# CORNERS
# The cold ends are the worse ones here: ss is slower at -40 C than at 100 C at 1.6 V.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
# The 64 token registers and their enables take about half of the 4300 um2 of cells.
export DIE_AREA = 0 0 130 130
export CORE_AREA = 10.12 10.88 119.6 119.68
export PLACE_DENSITY = 0.5

# CLOCK TREE
# The fanout limit of the SDC binds the tree's leaves too. With about 100 registers the
# root would drive 16 leaf buffers, so buffers every 40 um give the tree inner levels.
export CTS_CLUSTER_SIZE = 10
export CTS_BUF_DISTANCE = 40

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
