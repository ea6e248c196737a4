# ============================================================================
# config.mk   stock-flow settings of the sequencer, sky130hd
# ============================================================================

export DESIGN_NAME     = dualslope_seq
export DESIGN_NICKNAME = dualslope_seq
export PLATFORM        = sky130hd

PDK_ROOT ?= /opt/pdk
SEQ_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/../..)
SEQ_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export VERILOG_FILES      = $(SEQ_ROOT)/rtl/dualslope_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(SEQ_ROOT)/flow/dualslope_seq/constraint.sdc

# The flow unsets SDC_FILE before clock tree synthesis, so the hook reads
# the constraints under this name.
export SEQ_SDC_FILE       = $(SDC_FILE)

export ABC_CLOCK_PERIOD_IN_PS = 25000

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
# The kit has no view at 1.62 V, 1.98 V or 125 C. Slow is ss at 1.60 V, the
# nearest supply below 1.62 V, at -40 C. At that supply -40 C is slower than
# 100 C (temperature inversion), so the missing 125 C is covered. Fast is ff
# at 1.95 V, the highest supply in the kit, at -40 C, which times hold
# faster than 100 C. It falls 30 mV short of 1.98 V.

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SEQ_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SEQ_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

export PRE_DETAIL_PLACE_TCL = $(SEQ_ROOT)/flow/dualslope_seq/padding.tcl
export PRE_CTS_TCL          = $(SEQ_ROOT)/flow/dualslope_seq/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(SEQ_ROOT)/flow/dualslope_seq/padding.tcl

# ----------------------------------------------------------------------------
# Timing repair
# ----------------------------------------------------------------------------
# Port budgets count from the clock tree, so repair after the tree waits for
# the hook to read the constraints again.

export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(SEQ_ROOT)/flow/dualslope_seq/post_cts.tcl
export SETUP_SLACK_MARGIN     = 0.1
export HOLD_SLACK_MARGIN      = 0.1
export TNS_END_PERCENT        = 100
