# ============================================================================
# logic_flow.mk   ORFS configuration of sar_logic on sg13g2_stdcell
# ============================================================================

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)
LIB_DIR  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------
export DESIGN_NAME            = sar_logic
export PLATFORM               = ihp-sg13g2
export VERILOG_FILES          = $(ROOT_DIR)/rtl/sar_logic.sv
export SYNTH_HDL_FRONTEND     = slang
export SDC_FILE               = $(FLOW_DIR)/sar_logic.sdc
export ABC_CLOCK_PERIOD_IN_PS = 41667

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
# The IP's supply range is 1.08 V to 1.32 V, so the flow repairs at both
# ends of it. Synthesis maps at the slow corner.
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES  = $(LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES       = $(SLOW_LIB_FILES)
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# ----------------------------------------------------------------------------
# Floorplan and power
# ----------------------------------------------------------------------------
# The ring fills 16.5 um of the core margin. The stock 17.5 um left the
# pins at the die's edge next to the ring's via stacks, where the router
# needed many passes to clear one Metal3 spacing error.
export CORE_UTILIZATION   = 40
export CORE_MARGIN        = 20
export PLACE_DENSITY      = 0.60
export PDN_TCL            = $(FLOW_DIR)/logic_pdn.tcl
export PWR_NETS_VOLTAGES  = vdd_logic 1.08
export GND_NETS_VOLTAGES  = vss 0.0
export MAKE_TRACKS        = $(FLOW_DIR)/logic_tracks.tcl
export FASTROUTE_TCL      = $(FLOW_DIR)/logic_fastroute.tcl

# Decap cells would add leakage on vdd_logic, which has its own capacitor.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# ----------------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------------
# The Liberty fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100

# ----------------------------------------------------------------------------
# Threads
# ----------------------------------------------------------------------------
# One thread. On a block this small the global placer's threads spin, and
# with eight it once took 130 CPU seconds in each of its two runs, against
# under one second on one.
export NUM_CORES ?= 1
