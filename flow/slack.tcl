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
set timed_count 0
set setup_count 0
set hold_count 0
set untimed {}
foreach pin [sta::endpoints] {
  set timed 0
  foreach clock [all_clocks] {
    set group [get_name $clock]
    if {[sta::endpoint_slack $pin $group max] < 1e20} {
      incr setup_count
      set timed 1
    }
    if {[sta::endpoint_slack $pin $group min] < 1e20} {
      incr hold_count
      set timed 1
    }
  }
  if {$timed} {
    incr timed_count
  } else {
    lappend untimed [get_full_name $pin]
  }
}

# Figures for run.sh
set out [open $::env(BIELEC_TIMING) w]
puts $out "setup_slack_ns [worst_slack -max]"
puts $out "hold_slack_ns [worst_slack -min]"
foreach corner $::env(CORNERS) {
  puts $out "corner $corner [worst_slack -corner $corner -max] [worst_slack -corner $corner -min]"
}
puts $out "endpoints $timed_count"
puts $out "setup_endpoints $setup_count"
puts $out "hold_endpoints $hold_count"
puts $out "untimed $untimed"
close $out

report_checks -path_delay min_max -format full -fields {slew cap input_pins} -digits 3
