# =============================================================================
# config.mk    ORFS design settings of the switched sequencer
# =============================================================================

FLOW_SOURCE := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT     := $(abspath $(FLOW_SOURCE)/..)

# -----------------------------------------------------------------------------
# Design
# -----------------------------------------------------------------------------
export DESIGN_NAME        = almsar_seq
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(PROJECT)/rtl/almsar_seq.sv $(PROJECT)/rtl/sg13g2_cells.sv
export SDC_FILE           = $(FLOW_SOURCE)/almsar_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------
export CORNERS               = slow fast
export HOLD_SLACK_MARGIN     = 0.1
export POST_FINAL_REPORT_TCL = $(FLOW_SOURCE)/corner_slack.tcl

# -----------------------------------------------------------------------------
# Floorplan and placement
# -----------------------------------------------------------------------------
# The free sites take the decap fill. At 46 % it held 6.6 pF, and the rail
# drop of the power-up testbench at ff_hot was 61 mV, against 56 mV here
# (both with the stock clock buffers).
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.72
export MAKE_TRACKS      = $(FLOW_SOURCE)/make_tracks.tcl

# -----------------------------------------------------------------------------
# Clock tree
# -----------------------------------------------------------------------------
# The kit's Liberty limits every pin to a fanout of 8, clock pins included
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Half the stock drive. The tree switches at every edge, and the rail drop
# of the power-up testbench at ff_hot fell from 56 to 52 mV with it.
export CTS_BUF_LIST     = sg13g2_buf_2

# -----------------------------------------------------------------------------
# Routing
# -----------------------------------------------------------------------------
export FASTROUTE_TCL = $(FLOW_SOURCE)/fastroute.tcl

# A diode on a net that crosses to the always-on side would forward-bias
# while the switched rail is off, so antenna repair stays off and the
# antenna check after routing must find no violation (flow/run.sh).
export SKIP_ANTENNA_REPAIR          = 1
export SKIP_ANTENNA_REPAIR_POST_DRT = 1

# -----------------------------------------------------------------------------
# Fill
# -----------------------------------------------------------------------------
# Decap cells are placed ahead of detailed routing, which then routes
# around them. Gaps narrower than a decap take the empty fill cells at
# the same time, so the stock fill step after routing finds none.
export PRE_DETAIL_ROUTE_TCL = $(FLOW_SOURCE)/decap.tcl
export DECAP_CELLS          = sg13g2_decap_8 sg13g2_decap_4
export FILL_CELLS           = sg13g2_fill_2 sg13g2_fill_1
