bielec func: whole circuit with its logic, both ranges
*------------------------------------------------------------------------------
* func.sp
* Power-up, EN, a tone in range A, RANGE to B live
*------------------------------------------------------------------------------
.include $ROOT/spice/bielec.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/bias_guess.spice

* EN at 0.2 ms, RANGE to B at 4.5 ms, both from kit inverters
Ven en_n 0 pwl(0 {vdd} 0.2m {vdd} 0.200001m 0)
Xen en_n 0 0 vdd vdd en sky130_fd_sc_hd__inv_1
Vrg rg_n 0 pwl(0 {vdd} 4.5m {vdd} 4.500001m 0)
Xrg rg_n 0 0 vdd vdd range sky130_fd_sc_hd__inv_1

* microphone, 20 mV peak at 1 kHz from 1.5 ms
Cm inp m 5p
Vm m inn dc 0 sin(0 20m 1k 1.5m)

Xdut inp inn outp outn ibias en range vdd 0 bielec

.control
set num_threads=1
alterparam ramp=1
reset
tran 1u 8m 0 1u
let vm = v(m)-v(inn)
let iod = i(vload)
set wr_singlescale
set wr_vecnames
wrdata func.dat vm iod
.endc
.end
