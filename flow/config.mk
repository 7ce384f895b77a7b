FLOW_DESIGN_HOME := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LIBERTY_HOME := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = flexsteer_register
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DESIGN_HOME)/../rtl/flexsteer_register.sv
export SDC_FILE = $(FLOW_DESIGN_HOME)/flexsteer_register.sdc
export REGISTER_SDC = $(SDC_FILE)

# timing at the kit's slow and fast corners, each repaired
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_HOME)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_HOME)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DESIGN_HOME)/post_cts.tcl

# Q and QN run straight from each flop to its driver, because a port buffer
# on one of them would undo their alignment
export BUFFER_PORTS_ARGS = -inputs

export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4
export PLACE_DENSITY = 0.35
