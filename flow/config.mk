# ============================================================
# config.mk: lane_logic in the stock ORFS flow, sky130hd
# ============================================================

FLOW_DIR  := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
LANE_ROOT := $(patsubst %/,%,$(dir $(FLOW_DIR)))
LIB_DIR   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = lane_logic
export DESIGN_NICKNAME = lane_logic
export PLATFORM        = sky130hd

# Sources
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(addprefix $(LANE_ROOT)/rtl/,$(filter %.sv,$(file < $(LANE_ROOT)/rtl/files.f)))
export SDC_FILE           = $(FLOW_DIR)/lane_logic.sdc
export LANE_SDC           = $(FLOW_DIR)/lane_logic.sdc
export LANE_FLOW          = $(FLOW_DIR)

# The SDC is in ns; ABC takes ps
export ABC_CLOCK_PERIOD_IN_PS = 4000

# The platform's adder map gives ripple chains of fa cells, 0.75 ns a bit at the slow
# corner: leave it out for Yosys's own carry-lookahead
export ADDER_MAP_FILE :=

# Corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan and placement. With a 1 um core margin, detailed routing left the right
# edge's met3 pins within spacing of the grid's VDD.
export CORE_UTILIZATION = 35
export CORE_MARGIN      = 4
export PLACE_DENSITY    = 0.55

# Repair
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN  = 0.05
export TNS_END_PERCENT    = 100

# The user side's port budgets follow the built tree: the SDC is read again after CTS
# and the repair runs there
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# CPU
export NUM_CORES = 2
