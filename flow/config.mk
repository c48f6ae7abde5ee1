FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = jestra_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/jestra_ctrl.sv
export SYNTH_HDL_FRONTEND = slang

# a column's controller when run_flow.py is given --channels; the channel's by default
JESTRA_CHANNELS ?= 1
ifneq ($(JESTRA_CHANNELS),1)
export VERILOG_TOP_PARAMS = CHANNELS $(JESTRA_CHANNELS)
endif
export SDC_FILE = $(FLOW_DIR)/jestra_ctrl.sdc

# the SDC's period is in ns and ABC takes ps
export ABC_CLOCK_PERIOD_IN_PS = 1000000
export ABC_AREA = 1

# timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 40

# Pins stay off the right edge. The platform's met4 straps stand every 13.57 um from 13.57 um into
# the core, and where the core's right side reaches the next one, that strap runs under the right
# edge's met3 pins and its via stacks come within spacing of them.
export PLACE_PINS_ARGS = -exclude right:*

# timing repair waits for the clock tree, whose arrival sets the port budgets
# (the flow unsets SDC_FILE by then, so the hook gets the SDC under its own name)
export SKIP_CTS_REPAIR_TIMING = 1
export JESTRA_SDC = $(SDC_FILE)
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# hooks
export TIE_PADDING_TCL = $(FLOW_DIR)/tie_padding.tcl
export PRE_DETAIL_PLACE_TCL = $(TIE_PADDING_TCL)
export PRE_CTS_TCL = $(TIE_PADDING_TCL)
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/pre_global_route.tcl
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl

# the router reuses the access points that global routing stored, rather than computing them again
export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -no_pin_access

export NUM_CORES = 1
