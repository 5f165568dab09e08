bielec thd: distortion at full scale
*------------------------------------------------------------------------------
* thd.sp
* Full-scale 1 kHz tone, output current and output-pair drains
*------------------------------------------------------------------------------
.param rng=0
.param level=1
.include $ROOT/spice/bielec.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/bias_guess.spice

* EN high and RANGE from kit inverters
Ven en_n 0 0
Xen en_n 0 0 vdd vdd en sky130_fd_sc_hd__inv_1
Vrg rg_n 0 {(1-rng)*vdd}
Xrg rg_n 0 0 vdd vdd range sky130_fd_sc_hd__inv_1

* microphone, full scale: 50 mV peak in range A, 100 mV in range B
Cm inp m 5p
Vm m inn dc 0 sin(0 {0.05*(1+rng)*level} 1k)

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
set opready = 0
if ready > 0.5
  set opready = 1
end

tran 0.5u 3m 0 0.5u
let vs = v(vdd)
let rangeb = v(range) gt vs/2
let selok = rangeb*(v(xdut.selb) gt 0.9*vs)*(v(xdut.sela) lt 0.1*vs) + (1-rangeb)*(v(xdut.sela) gt 0.9*vs)*(v(xdut.selb) lt 0.1*vs)
let held = (v(xdut.rdy) gt 0.9*vs)*(v(xdut.soft) lt 0.1)*selok
let lowest = vecmin(held)

* no data file, so no figure, unless the circuit ran as selected throughout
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
    let outp = v(outp)
    let outn = v(outn)
    set wr_singlescale
    set wr_vecnames
    wrdata thd.dat vm iod fp fn outp outn
  end
end
.endc
.end
