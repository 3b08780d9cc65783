# =============================================================================
# config.mk  ORFS design configuration of the sequencer
# =============================================================================

export DESIGN_NAME            = sequencer
export PLATFORM               = sky130hd

export SEQUENCER_FLOW_DIR    := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES          = $(SEQUENCER_FLOW_DIR)../rtl/sequencer.sv
export SDC_FILE               = $(SEQUENCER_FLOW_DIR)sequencer.sdc
export SYNTH_HDL_FRONTEND     = slang

# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------
# Slow is ss at 1.60 V and 100 C, beyond the 1.62 V, 85 C extreme. Fast is ff
# at 1.95 V and -40 C, the highest supply that the kit characterises, 30 mV
# short of 1.98 V.

HD_LIB                        = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS                = slow fast
export SLOW_LIB_FILES         = $(HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES         = $(HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export DONT_USE_CELLS         = sky130_fd_sc_hd__lpflow_isobufsrc_1

# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------
# The core is the smallest that holds one VDD and one VSS stripe of the stock
# grid on met4 and met5, whose pitch is 27.2 um. Cells fill 45% of it.

export DIE_AREA               = 0 0 40 40
export CORE_AREA              = 4.6 5.44 35.42 35.36
export PLACE_DENSITY          = 0.60

# -----------------------------------------------------------------------------
# Timing repair
# -----------------------------------------------------------------------------
# Repair after the tree runs in post_cts.tcl, once the SDC has been read again
# with the tree built. SDC_FILE is unset by then.

export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export SEQUENCER_SDC          = $(SDC_FILE)
export POST_CTS_TCL           = $(SEQUENCER_FLOW_DIR)post_cts.tcl

# -----------------------------------------------------------------------------
# Hooks
# -----------------------------------------------------------------------------
# conb_1 beside some cells breaks npc.2, so it is padded before every
# legalisation.

export PRE_DETAIL_PLACE_TCL   = $(SEQUENCER_FLOW_DIR)padding.tcl
export PRE_CTS_TCL            = $(SEQUENCER_FLOW_DIR)padding.tcl
export PRE_GLOBAL_ROUTE_TCL   = $(SEQUENCER_FLOW_DIR)padding.tcl
export POST_FINAL_REPORT_TCL  = $(SEQUENCER_FLOW_DIR)corner_slack.tcl
