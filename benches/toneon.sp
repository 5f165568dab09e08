bielec toneon: enable with a full-scale tone already present
*------------------------------------------------------------------------------
* toneon.sp
* Range A start-up under a 50 mV tone, mean output at 20 ms
*------------------------------------------------------------------------------
.include $ROOT/spice/bielec.spice
.include $ROOT/benches/harness.spice

* EN at 0.2 ms from a kit inverter, range A
Ven en_n 0 pwl(0 {vdd} 0.2m {vdd} 0.200001m 0)
Xen en_n 0 0 vdd vdd en sky130_fd_sc_hd__inv_1
Vrg rg_n 0 {vdd}
Xrg rg_n 0 0 vdd vdd range sky130_fd_sc_hd__inv_1

* microphone, full scale at 1 kHz throughout
* The switches open near 0.32 ms, where the tone is close to its peak.
Cm inp m 5p
Vm m inn dc 0 sin(0 50m 1k 0)

Xdut inp inn outp outn ibias en range vdd 0 bielec

.control
set num_threads=1
alterparam ramp=1
reset
tran 1u 20m 0 1u

* one whole period, 20 ms after power-up
meas tran iavg avg i(vload) from=19m to=20m
let ios = 1e6*iavg
echo "ios_ua = $&ios"
.endc
.end
