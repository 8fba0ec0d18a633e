# ============================================================================
# config.mk   ORFS design settings of pll_ctrl on ihp-sg13g2
# ============================================================================

PLL_CTRL_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME            = pll_ctrl
export DESIGN_NICKNAME        = pll_ctrl
export PLATFORM               = ihp-sg13g2

# ----------------------------------------------------------------------------
# Sources and constraints
# ----------------------------------------------------------------------------
export VERILOG_FILES         ?= $(sort $(wildcard $(PLL_CTRL_DIR)/../rtl/*.sv))
export SYNTH_HDL_FRONTEND     = slang
export SDC_FILE               = $(PLL_CTRL_DIR)/pll_ctrl.sdc
export PLL_CTRL_SDC           = $(PLL_CTRL_DIR)/pll_ctrl.sdc
export ABC_CLOCK_PERIOD_IN_PS = 12800

# both corners are repaired, not only the typical one
export CORNERS                = slow fast
export HOLD_SLACK_MARGIN      = 0.05
export SETUP_SLACK_MARGIN     = 0.05

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------
export CORE_UTILIZATION       = 40
export PLACE_DENSITY          = 0.50
export MAKE_TRACKS            = $(PLL_CTRL_DIR)/tracks.tcl

# ----------------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------------
# Timing repair waits for the tree, whose latency sets the APB budgets.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(PLL_CTRL_DIR)/post_cts.tcl

# Liberty's fanout limit of 8 binds the tree too. Left to itself the tool
# puts sg13g2_buf_16 at every level, where eight flops need far less.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export CTS_BUF_LIST           = sg13g2_buf_2 sg13g2_buf_4 sg13g2_buf_8

# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------
export FASTROUTE_TCL          = $(PLL_CTRL_DIR)/fastroute.tcl

# plain fillers, without the platform's decap cells
export FILL_CELLS             = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
