# OpenROAD-flow-scripts configuration of the logic (sky130hd)

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = tailtimer_logic
export DESIGN_NICKNAME = tailtimer_logic
export PLATFORM = sky130hd
export NUM_CORES = 2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(addprefix $(PROJECT_DIR)/rtl/, outer_counter.sv decoder.sv conversion_control.sv tailtimer_logic.sv)
export SDC_FILE = $(FLOW_DIR)/tailtimer_logic.sdc

# Repair at both sign-off corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.55

# Hooks
export PLATFORM_TCL = $(FLOW_DIR)/session.tcl
export PRE_FLOORPLAN_TCL = $(FLOW_DIR)/keep_chain.tcl
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_CTS_TCL = $(FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/padding.tcl

# A tree only on q[7]. The chain drives the code register directly, because a
# tree on capture would delay the code register past the ready flop's clock.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets q[7] \
	-buf_list {sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4}

# Our own repair after the tree replaces the stock one (flow/post_cts.tcl).
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export TAILTIMER_SDC = $(SDC_FILE)
