bielec idd: supply current, enabled and settled
*------------------------------------------------------------------------------
* idd.sp
* Supply current from a transient
*------------------------------------------------------------------------------
.param rng=0
.include $ROOT/spice/bielec.spice
.include $ROOT/benches/harness.spice

* EN high and RANGE from kit inverters
Ven en_n 0 0
Xen en_n 0 0 vdd vdd en sky130_fd_sc_hd__inv_1
Vrg rg_n 0 {(1-rng)*vdd}
Xrg rg_n 0 0 vdd vdd range sky130_fd_sc_hd__inv_1

* quiet microphone
Cm inp m 5p
Vm m inn 0

* the IP's own supply current, without the bench inverters
Vmeas vdd vdd_ip 0
Xdut inp inn outp outn ibias en range vdd_ip 0 bielec

.control
set num_threads=1
op
let iop = 1e6*i(vmeas)
echo "note: operating-point supply current $&iop uA"
tran 1u 1m
meas tran isupply avg i(vmeas) from=0.5m to=1m
let idd = 1e6*isupply
echo "idd_ua = $&idd"
.endc
.end
