bielec thd: distortion at full scale
*------------------------------------------------------------------------------
* thd.sp
* Full-scale 1 kHz tone, output current and output-pair drains
*------------------------------------------------------------------------------
.param rng=0
.include $ROOT/spice/bielec.spice
.include $ROOT/benches/harness.spice

* EN high and RANGE from kit inverters
Ven en_n 0 0
Xen en_n 0 0 vdd vdd en sky130_fd_sc_hd__inv_1
Vrg rg_n 0 {(1-rng)*vdd}
Xrg rg_n 0 0 vdd vdd range sky130_fd_sc_hd__inv_1

* microphone, full scale: 50 mV peak in range A, 100 mV in range B
Cm inp m 5p
Vm m inn dc 0 sin(0 {0.05*(1+rng)} 1k)

Xdut inp inn outp outn ibias en range vdd 0 bielec

.control
set num_threads=1
op
tran 0.5u 3m 0 0.5u
let vm = v(m)-v(inn)
let iod = i(vload)
let fp = v(xdut.fp)
let fn = v(xdut.fn)
let outp = v(outp)
let outn = v(outn)
set wr_singlescale
set wr_vecnames
wrdata thd.dat vm iod fp fn outp outn
.endc
.end
