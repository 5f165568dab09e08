bielec ac: transfer in both ranges and high-pass corner
*------------------------------------------------------------------------------
* ac.sp
* Transfer in both ranges and high-pass corner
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

* microphone, 5 pF in series with v_m
Cm inp m 5p
Vm m inn dc 0 ac 1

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
let fstart = 0.01
let gk = vector(2)
let fh = vector(2)
let ok = vector(2)

* range A, then range B on the same sample
foreach r 0 1
  alterparam rng=$r
  reset
  option itl1=1000 itl2=1000
  optran 1 1 1 1n 10n 0

  * bias ready, switches as RANGE selects, release off
  * An operating point short of the ready state is solved again: from the
  * inputs of an operating point at gmin 1e-11 S, from those of range A, from
  * first guesses of 0.45 V, 0.5 V and 0.6 V (the inputs sit near 0.43 V at tt
  * and 0.5 V at slow_cold), and with finer gmin steps.
  let ready = 0
  foreach attempt 1 2 3 4 5 6 7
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
    if ($attempt = 3) & ($r = 1)
      echo "note: the operating point is not ready; retried from the inputs of range A"
      alterparam g_inp = $inp_a
      alterparam g_inn = $inn_a
      reset
      option itl1=1000 itl2=1000
      optran 1 1 1 1n 10n 0
    end
    if ($attempt ge 4) & ($attempt le 6)
      let guess = 0.45 + 0.05*($attempt - 4) + 0.025*($attempt - 4)*($attempt - 5)
      echo "note: the operating point is not ready; retried from a guess of $&guess V"
      alterparam g_inp = $&guess
      alterparam g_inn = $&guess
      reset
      option itl1=1000 itl2=1000
      optran 1 1 1 1n 10n 0
    end
    if $attempt = 7
      echo "note: the operating point is not ready; retried with finer gmin steps"
      reset
      option itl1=1000 itl2=1000 gminfactor=2
      optran 1 1 1 1n 10n 0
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
  if $r = 0
    let in_a = v(inp)
    set inp_a = "$&in_a"
    let in_a = v(inn)
    set inn_a = "$&in_a"
  end
  let ok[$r] = ready*(rangeb eq $r)
  echo "rdy_rng{$r}_v = $&rdy"
  echo "soft_rng{$r}_v = $&soft"
  echo "sela_rng{$r}_v = $&sela"
  echo "selb_rng{$r}_v = $&selb"

  ac dec 20 0.01 100k
  let gm = 1000*mag(i(vload))
  set wr_singlescale
  set wr_vecnames
  set acfile = "ac_rng{$r}.dat"
  wrdata $acfile gm
  let gm1k = -1
  meas ac gm1k find gm at=1k
  let gk[$r] = gm1k
  let gmref = gm1k/sqrt(2)
  * a corner below the sweep is printed as the sweep's start, an upper bound
  if gm[0] > gmref
    let fh[$r] = fstart
    echo "note: range $r high-pass corner below $&fstart Hz, printed as an upper bound"
  else
    let fcut = -1
    meas ac fcut when gm=gmref cross=1
    let fh[$r] = fcut
  end
end

* figures only from two ready operating points and two good measures
let good = ok[0]*ok[1]*(gk[0] gt 0)*(gk[1] gt 0)*(fh[0] gt 0)*(fh[1] gt 0)
if good > 0.5
  let gm_a = gk[0]
  let gm_b = gk[1]
  let ratio = gk[1]/gk[0]
  let fhp_a = fh[0]
  let fhp_b = fh[1]
  echo "gm_a_ma_v = $&gm_a"
  echo "gm_b_ma_v = $&gm_b"
  echo "ratio_ba = $&ratio"
  echo "fhp_a_hz = $&fhp_a"
  echo "fhp_b_hz = $&fhp_b"
else
  echo "note: an operating point is not ready or a measure failed; no figures"
end
.endc
.end
