# =============================================================================
# config.mk  ORFS design configuration of the sequencer
# =============================================================================

export DESIGN_NAME     = sequencer
export PLATFORM        = sky130hd

export FLOW_DIR        := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES   = $(FLOW_DIR)../rtl/sequencer.sv
export SDC_FILE        = $(FLOW_DIR)sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------
# Slow is the nearest view below the 1.62 V, 85 C extreme and fast the nearest
# above 1.98 V at -40 C.

HD_LIB                 = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES  = $(HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export DONT_USE_CELLS  = sky130_fd_sc_hd__lpflow_isobufsrc_1

# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------
# The core must hold one VDD and one VSS stripe of the stock grid on met4 and
# met5, whose pitch is 27.2 um.

export DIE_AREA        = 0 0 46 46
export CORE_AREA       = 5.52 5.44 40.48 40.8
export PLACE_DENSITY   = 0.50

# -----------------------------------------------------------------------------
# Timing repair
# -----------------------------------------------------------------------------
# Repair after the tree runs in post_cts.tcl, once the SDC has been read again
# with the tree built.

export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export SEQUENCER_SDC          = $(SDC_FILE)
export POST_CTS_TCL           = $(FLOW_DIR)post_cts.tcl

# -----------------------------------------------------------------------------
# Hooks
# -----------------------------------------------------------------------------
# conb_1 beside some cells breaks npc.2, so it is padded before every
# legalisation.

export PRE_DETAIL_PLACE_TCL   = $(FLOW_DIR)padding.tcl
export PRE_CTS_TCL            = $(FLOW_DIR)padding.tcl
export PRE_GLOBAL_ROUTE_TCL   = $(FLOW_DIR)padding.tcl
export POST_FINAL_REPORT_TCL  = $(FLOW_DIR)corner_slack.tcl
