bielec offset: output offset current and F to INP
*------------------------------------------------------------------------------
* offset.sp
* Output offset current with quiet inputs
*------------------------------------------------------------------------------
.param rng=0
.include $ROOT/spice/bielec.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/bias_guess.spice

* EN high and RANGE from kit inverters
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

* The inputs are held by leakage alone, so the operating point needs gmin
* stepping with more iterations than the defaults. The transient operating
* point that ngspice falls back to is cut to 10 ns, so a failed operating
* point ends in the cleared state and gives no figure. A longer fallback would
* end with the inputs unsettled, because R_p Ct is seconds or more below 85 C.
* reset drops every option, so both lines follow each reset again.
option itl1=1000 itl2=1000
optran 1 1 1 1n 10n 0

* bias ready, switches as RANGE selects, release off
* An operating point short of the ready state is solved once more, with the
* inputs started from an operating point at a higher gmin.
let ready = 0
foreach attempt 1 2
  if ready > 0.5
    break
  end
  if $attempt = 2
    echo "note: the operating point is not ready; retried from a guess at gmin 1e-11"
    option gmin=1e-11
    op
    let guess_p = v(inp)
    let guess_n = v(inn)
    alterparam g_inp = $&guess_p
    alterparam g_inn = $&guess_n
    reset
    option itl1=1000 itl2=1000
    optran 1 1 1 1n 10n 0
    option gmin=1e-12
  end
  op
  let vs = v(vdd)
  let rdy = v(xdut.rdy)
  let soft = v(xdut.soft)
  let sela = v(xdut.sela)
  let selb = v(xdut.selb)
  let rangeb = v(range) gt vs/2
  let selok = rangeb*(selb gt 0.9*vs)*(sela lt 0.1*vs) + (1-rangeb)*(sela gt 0.9*vs)*(selb lt 0.1*vs)
  let ready = (rdy gt 0.9*vs)*(soft lt 0.1)*selok
end
echo "rdy_v = $&rdy"
echo "soft_v = $&soft"
echo "sela_v = $&sela"
echo "selb_v = $&selb"

if ready > 0.5
  let ios = 1e6*i(vload)
  let vfi = 1000*max(abs(v(xdut.fp)-v(inp)), abs(v(xdut.fn)-v(inn)))
  echo "ios_ua = $&ios"
  echo "vfi_mv = $&vfi"
else
  echo "note: the operating point is not ready; no figures"
end
.endc
.end
