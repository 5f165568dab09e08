# -----------------------------------------------------------------------------
# timer.tcl: OpenSTA settings for every stage of the flow
# -----------------------------------------------------------------------------

# The latch enables (ACK and the decoded change) are no clocks, so REQ is
# reached only through the latch reset. OpenSTA skips reset arcs by default.
sta::set_preset_clr_arcs_enabled 1
