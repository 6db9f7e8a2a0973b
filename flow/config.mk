# ---------------------------------------------------------------------------
# config.mk   Trim search settings for the stock OpenROAD flow
# ---------------------------------------------------------------------------
LOGIC_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LOGIC_LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ===========================================================================
# Design
# ===========================================================================

export DESIGN_NAME            = trim_search
export DESIGN_NICKNAME        = trim_search
export PLATFORM               = sky130hd

export VERILOG_FILES          = $(abspath $(LOGIC_FLOW_DIR)/../rtl/trim_search.sv)
export SYNTH_HDL_FRONTEND     = slang
export SDC_FILE               = $(LOGIC_FLOW_DIR)/constraint.sdc

# SDC_FILE is unset by the time POST_CTS_TCL runs, so the script reads
# the constraints under this name.
export LOGIC_SDC              = $(LOGIC_FLOW_DIR)/constraint.sdc

# ===========================================================================
# Corners
# ===========================================================================

# Timing repair sees both sign-off corners, not the typical library alone
export CORNERS                = slow fast
export SLOW_LIB_FILES         = $(LOGIC_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES         = $(LOGIC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ===========================================================================
# Floorplan and placement
# ===========================================================================

export CORE_UTILIZATION       = 40
export PLACE_DENSITY          = 0.60

# ===========================================================================
# Clock tree and repair
# ===========================================================================

# The stock repair after the tree would time the ports from the clock
# source, not from the registers' mean arrival. It is skipped, and
# post_cts.tcl repairs once the SDC has been read again with the tree built.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(LOGIC_FLOW_DIR)/post_cts.tcl

# Hold margin for the step from estimated to extracted parasitics
export HOLD_SLACK_MARGIN      = 0.1
export TNS_END_PERCENT        = 100

# ===========================================================================
# Run
# ===========================================================================

export NUM_CORES              = 3
