FLOW_SRC := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME     = search
export DESIGN_NICKNAME = search
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(FLOW_SRC)/../rtl/search.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_SRC)/constraint.sdc

# slow and fast corners as the kit judges them: ss 1.60 V 100 C, ff 1.95 V -40 C
SEARCH_LIB_DIR  = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SEARCH_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SEARCH_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# a few hundred cells: a small core, loosely packed so that routing is quick
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.55

# edge pins on met3 stay clear of the grid's via stacks at the core's edge
export CORE_MARGIN = 4

# repair a little past zero, so the final extraction keeps both slacks positive
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.1

# the port budgets follow the built tree: the SDC is sourced again after CTS
# and timing is repaired there (flow/post_cts.tcl)
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_SRC)/post_cts.tcl

export NUM_CORES = 2
