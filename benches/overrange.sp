bielec overrange: beyond full scale into the clip and out
*------------------------------------------------------------------------------
* overrange.sp
* Three times full scale at 1 kHz, both clips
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

* microphone, 150 mV peak in range A and 300 mV in range B
* Three times full scale still clips at slow_cold, where the transfer is lowest.
Cm inp m 5p
Vm m inn dc 0 sin(0 {0.15*(1+rng)} 1k)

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
set wr_singlescale
set wr_vecnames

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
set opready = 0
if ready > 0.5
  set opready = 1
end

* The ring is fast next to the tone, so the step is held short throughout.
tran 0.1u 1.5m 0 0.1u
let vs = v(vdd)
let rdy = v(xdut.rdy)
let soft = v(xdut.soft)
let sela = v(xdut.sela)
let selb = v(xdut.selb)
let rangeb = v(range) gt vs/2
let selok = rangeb*(selb gt 0.9*vs)*(sela lt 0.1*vs) + (1-rangeb)*(sela gt 0.9*vs)*(selb lt 0.1*vs)
let held = (rdy gt 0.9*vs)*(soft lt 0.1)*selok
let lowest = vecmin(held)

* no data file unless the circuit ran as selected throughout
if $opready = 0
  echo "note: the operating point is not ready; no data written"
else
  if lowest < 0.5
    echo "note: the circuit left its ready state during the record; no data written"
  else
    let vm = v(m)-v(inn)
    let iod = i(vload)
    let fp = v(xdut.fp)
    let fn = v(xdut.fn)
    wrdata overrange.dat vm iod fp fn
  end
end
.endc
.end
