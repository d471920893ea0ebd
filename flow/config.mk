# DESIGN
export DESIGN_NAME = sequencer
export PLATFORM = sky130hd

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export VERILOG_FILES = $(FLOW_DIR)/../rtl/sequencer.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Yosys reads the clock period out of the SDC as picoseconds, and this SDC is in nanoseconds.
export ABC_CLOCK_PERIOD_IN_PS = 2893500
export ABC_AREA = 1

# CORNERS
# The slowest view at the lowest supply (cold is slower than hot at 1.60 V) and the view with the
# fastest registers at the highest supply.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export CORE_UTILIZATION = 30
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55

# PLACEMENT PADDING
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_CTS_TCL = $(FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/padding.tcl

# TIMING REPAIR
# The stock repair after the tree is replaced by post_cts.tcl, which first reads the SDC again so
# that port delays count from the registers' clock arrival.
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export SEQUENCER_SDC = $(SDC_FILE)
