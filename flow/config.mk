FLOW_FOLDER := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_ROOT := $(patsubst %/,%,$(dir $(FLOW_FOLDER)))

export DESIGN_NAME = kw_manchester
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/kw_manchester.sv
export SDC_FILE = $(FLOW_FOLDER)/constraint.sdc

# abc takes the period in ps, and the flow would otherwise read it from the
# sdc, which is in ns
export ABC_CLOCK_PERIOD_IN_PS = 1000000

# corners
PDK_ROOT ?= /opt/pdk
CELL_LIBRARY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CELL_LIBRARY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIBRARY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan, core edges on the unithd site grid
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4

# repair
export HOLD_SLACK_MARGIN = 0.1

# the sdc is sourced again once the clock tree is built, so that port budgets
# count from its mean arrival, and timing is repaired there instead
# SDC_FILE is erased before that stage, so the hook reads the path from a
# variable of its own
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_FOLDER)/post_cts.tcl
export KOBWAKE_SDC = $(SDC_FILE)

# legalisation
export PRE_DETAIL_PLACE_TCL = $(FLOW_FOLDER)/padding.tcl
export PRE_CTS_TCL = $(FLOW_FOLDER)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_FOLDER)/padding.tcl

export OR_SEED = 1
