# -----------------------------------------------------------------------------
# bielec_ctrl.tcl: Yosys synthesis of the control logic to sky130 hd
# -----------------------------------------------------------------------------

yosys -import

if {![info exists ::env(LIBERTY)] || ![file readable $::env(LIBERTY)]} {
  error "bielec_ctrl.tcl: LIBERTY must name the readable sky130_fd_sc_hd Liberty file"
}
set liberty  $::env(LIBERTY)
if {[info exists ::env(CTRL_JSON)]} {
  set out_json $::env(CTRL_JSON)
} else {
  set out_json build/bielec_ctrl.json
}

# Cells kept out of the netlist (the sky130hd platform's DONT_USE list)
set dont_use {sky130_fd_sc_hd__probe_p_* sky130_fd_sc_hd__probec_p_* sky130_fd_sc_hd__lpflow_*}

# Elaborate
read_liberty -lib $liberty
read_slang rtl/bielec_ctrl.sv --top bielec_ctrl -D SYNTHESIS
hierarchy -check -top bielec_ctrl

# Map to cells
synth -flatten -top bielec_ctrl
set abc_args [list -liberty $liberty]
foreach pattern $dont_use {
  lappend abc_args -dont_use $pattern
}
abc {*}$abc_args
opt_clean -purge

# A port-to-port connection would leave BEN without a driver cell, so every
# directly connected output gets a buffer.
insbuf -buf sky130_fd_sc_hd__buf_1 A X

# Checks and output
check -assert -noinit
stat -liberty $liberty
write_json $out_json
