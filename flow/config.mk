# =============================================================================
# config.mk    ORFS design settings of the calibration logic
# =============================================================================

# ---- design ------------------------------------------------------------------
export PLATFORM           = asap7
export DESIGN_NAME        = bobriq_ctrl
export DESIGN_NICKNAME    = bobriq_ctrl

export BOBRIQ_FLOW_DIR   := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
export VERILOG_FILES      = $(sort $(wildcard $(BOBRIQ_FLOW_DIR)/../rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang

# SDC_FILE is erased before the CTS hook runs, so the hook finds the SDC
# under this name.
export BOBRIQ_SDC         = $(BOBRIQ_FLOW_DIR)/bobriq_ctrl.sdc
export SDC_FILE           = $(BOBRIQ_SDC)

# ---- corners -----------------------------------------------------------------
# The platform defaults to its fast library, so synthesis is pointed at the
# slow one. Repair then sees both the slow and the fast corner.
export CORNER             = WC
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES     = $(BC_NLDM_LIB_FILES)

# ---- floorplan ---------------------------------------------------------------
export CORE_UTILIZATION   = 30
export CORE_ASPECT_RATIO  = 1
export CORE_MARGIN        = 2
export PLACE_DENSITY      = 0.45

# ---- routing -----------------------------------------------------------------
export FASTROUTE_TCL        = $(BOBRIQ_FLOW_DIR)/fastroute.tcl
export PRE_GLOBAL_ROUTE_TCL = $(BOBRIQ_FLOW_DIR)/global_route_pre.tcl

# ---- reports -----------------------------------------------------------------
# The stock timing and skew reports of every step are left out, since the
# flow bench times the routed design itself.
export SKIP_REPORT_METRICS = 1

# ---- timing repair -----------------------------------------------------------
# The clk_tap counter misses 667 ps at the slow corner with RVT cells alone,
# so repair may swap cells on its path to LVT.
export ASAP7_USE_VT           = RVT LVT
export HOLD_SLACK_MARGIN      = 20
export SETUP_SLACK_MARGIN     = 10
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(BOBRIQ_FLOW_DIR)/post_cts.tcl
