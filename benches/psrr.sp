bielec psrr: differential rejection of supply ripple
*------------------------------------------------------------------------------
* psrr.sp
* Supply ripple to load current, referred to the microphone
*------------------------------------------------------------------------------
.param rng=0
.include $ROOT/spice/bielec.spice
.include $ROOT/benches/harness.spice

* EN high and RANGE from kit inverters
Ven en_n 0 0
Xen en_n 0 0 vdd vdd en sky130_fd_sc_hd__inv_1
Vrg rg_n 0 {(1-rng)*vdd}
Xrg rg_n 0 0 vdd vdd range sky130_fd_sc_hd__inv_1

* microphone excited, then the supply
Cm inp m 5p
Vm m inn dc 0 ac {1-ripple}

Xdut inp inn outp outn ibias en range vdd 0 bielec

.control
set num_threads=1
op
ac lin 1 1k 1k
let gm = mag(i(vload))
set signal = $curplot
alterparam ripple=1
reset
ac lin 1 1k 1k
let ir = mag(i(vload))
let psrr = 20*log10({$signal}.gm/ir)
echo "psrr_db = $&psrr"
.endc
.end
