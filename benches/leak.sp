bielec leak: one-sided input leakage
*------------------------------------------------------------------------------
* leak.sp
* Output offset from 0.9 pA into INP alone
*------------------------------------------------------------------------------
.param rng=0 ileak=0.9p
.include $ROOT/spice/bielec.spice
.include $ROOT/benches/harness.spice

* EN high and RANGE from kit inverters
Ven en_n 0 0
Xen en_n 0 0 vdd vdd en sky130_fd_sc_hd__inv_1
Vrg rg_n 0 {(1-rng)*vdd}
Xrg rg_n 0 0 vdd vdd range sky130_fd_sc_hd__inv_1

* quiet microphone, leakage into INP only
Cm inp m 5p
Vm m inn 0
Ilk 0 inp {ileak}

Xdut inp inn outp outn ibias en range vdd 0 bielec

.control
set num_threads=1
op
let ios = 1e6*i(vload)
let vfi = 1000*max(abs(v(xdut.fp)-v(inp)), abs(v(xdut.fn)-v(inn)))
echo "ios_ua = $&ios"
echo "vfi_mv = $&vfi"
.endc
.end
