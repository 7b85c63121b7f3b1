# =============================================================================
# decap.tcl    Decap fill of the switched rail before detailed routing
# =============================================================================

filler_placement [concat $::env(DECAP_CELLS) $::env(FILL_CELLS)]
check_placement
