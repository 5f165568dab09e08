bielec startup: power-up and settling of the common-mode loops
*------------------------------------------------------------------------------
* startup.sp
* Power-up from VDD = 0, range from rng
*------------------------------------------------------------------------------
.param rng=0
.include $ROOT/spice/bielec.spice
.include $ROOT/benches/harness.spice

* EN follows VDD; RANGE from rng, both from kit inverters
Ven en_n 0 0
Xen en_n 0 0 vdd vdd en sky130_fd_sc_hd__inv_1
Vrg rg_n 0 {(1-rng)*vdd}
Xrg rg_n 0 0 vdd vdd range sky130_fd_sc_hd__inv_1

* quiet microphone
Cm inp m 5p
Vm m inn 0

Xdut inp inn outp outn ibias en range vdd 0 bielec

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* operating point, supply up
op
let supply = v(vdd)
let vcm = (v(outp)+v(outn))/2
let vin = (v(inp)+v(inn))/2
let dfp = v(xdut.fp)-v(inp)
let dfn = v(xdut.fn)-v(inn)
print supply vcm vin dfp dfn > startup_op.txt

* power-up from zero
alterparam ramp=1
reset
tran 1u 6m 0 2u
let supply = v(vdd)
let vcm = (v(outp)+v(outn))/2
let vin = (v(inp)+v(inn))/2
let dfp = v(xdut.fp)-v(inp)
let dfn = v(xdut.fn)-v(inn)
wrdata startup.dat supply vcm vin dfp dfn
.endc
.end
