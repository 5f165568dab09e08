# -----------------------------------------------------------------------------
# slack.tcl: final slack and timed endpoints at both corners
# -----------------------------------------------------------------------------

# Design at both corners
source $::env(SCRIPTS_DIR)/util.tcl
source $::env(PLATFORM_TCL)
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
read_spef $::env(RESULTS_DIR)/6_final.spef

# Timed endpoints
set timed {}
set setup_timed {}
set hold_timed {}
set untimed {}
foreach pin [sta::endpoints] {
  set name [get_full_name $pin]
  foreach clock [all_clocks] {
    set group [get_name $clock]
    if {[sta::endpoint_slack $pin $group max] < 1e20} {
      lappend setup_timed $name
    }
    if {[sta::endpoint_slack $pin $group min] < 1e20} {
      lappend hold_timed $name
    }
  }
  if {[lsearch -exact $setup_timed $name] >= 0 || [lsearch -exact $hold_timed $name] >= 0} {
    lappend timed $name
  } else {
    lappend untimed $name
  }
}

# Figures for run.sh
set out [open $::env(BIELEC_TIMING) w]
puts $out "setup_slack_ns [worst_slack -max]"
puts $out "hold_slack_ns [worst_slack -min]"
foreach corner $::env(CORNERS) {
  puts $out "corner $corner [worst_slack -corner $corner -max] [worst_slack -corner $corner -min]"
}
puts $out "endpoints [lsort -unique $timed]"
puts $out "setup_endpoints [lsort -unique $setup_timed]"
puts $out "hold_endpoints [lsort -unique $hold_timed]"
puts $out "untimed $untimed"
close $out

report_checks -path_delay min_max -format full -fields {slew cap input_pins} -digits 3
