# -----------------------------------------------------------------------------
# equiv.tcl: simulated netlist against the flow's final netlist
# -----------------------------------------------------------------------------

yosys -import

foreach name {LIBERTY SIMULATED PLACED EQUIV_DIR} {
  if {![info exists ::env($name)]} {
    error "equiv.tcl: $name is not set"
  }
}
set out $::env(EQUIV_DIR)

# Cells
# Gates keep their Liberty functions. Latches and flip-flops become black
# boxes, so each one is cut into its own inputs and outputs and matched by
# instance name.
read_liberty -ignore_miss_func $::env(LIBERTY)
blackbox sky130_fd_sc_hd__dl* sky130_fd_sc_hd__df* sky130_fd_sc_hd__sdf* sky130_fd_sc_hd__edf*

# Netlists
read_verilog $::env(SIMULATED)
yosys rename bielec_ctrl simulated
read_verilog $::env(PLACED)
yosys rename bielec_ctrl placed
flatten
opt_clean simulated placed
select simulated placed
write_json -selected $out/cells.json
select -clear

# Storage cut apart
expose -evert simulated/t:sky130_fd_sc_hd__* placed/t:sky130_fd_sc_hd__*
opt_clean simulated placed
select simulated placed
write_json -selected $out/ports.json
select -clear

# Proof over the logic between the cuts
equiv_make simulated placed equiv
hierarchy -top equiv
equiv_simple -undef
equiv_induct -undef
tee -o $out/status.txt equiv_status
