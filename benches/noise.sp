bielec noise: input noise in range A
*------------------------------------------------------------------------------
* noise.sp
* Range A input noise referred to the microphone
*------------------------------------------------------------------------------
.param rng=0
.include $ROOT/spice/bielec.spice
.include $ROOT/benches/harness.spice

* EN high and RANGE from kit inverters
Ven en_n 0 0
Xen en_n 0 0 vdd vdd en sky130_fd_sc_hd__inv_1
Vrg rg_n 0 {(1-rng)*vdd}
Xrg rg_n 0 0 vdd vdd range sky130_fd_sc_hd__inv_1

* microphone, 5 pF in series with v_m
Cm inp m 5p
Vm m inn dc 0 ac 1

Xdut inp inn outp outn ibias en range vdd 0 bielec

.control
set num_threads=1
op
* The load is noiseless, so v(outp,outn) is the load current times 10 kOhm.
noise v(outp,outn) Vm dec 40 100 10k
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.dat inoise_spectrum
.endc
.end
