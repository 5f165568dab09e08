bielec stab: loop gains by balanced Tian probes
*------------------------------------------------------------------------------
* stab.sp
* Differential, input CM and output CM loops; range from rng
*------------------------------------------------------------------------------
.param rng=0 mode=1 dm=1 cmo=0
.include $ROOT/spice/bielec.spice

* The bench harness, less its nodesets on the top netlist's inner nodes, which
* this circuit does not have: supply through 1 Ohm, the reference current
* through its source impedance, and the next stage, noiseless.
.param ripple=0 ramp=0
Vsup vsup 0 dc {vdd} ac {ripple} pwl(0 {vdd*(1-ramp)} 10u {vdd})
Rsup vsup vdd 1
Iref 0 ibias 1u
Rref ibias 0 100meg noisy=0
Cref ibias 0 1p
Rl outn nl 10k noisy=0
Vload nl outp 0
Clp outp 0 0.5p
Cln outn 0 0.5p
.param g_inp=0.4 g_inn=0.4
.nodeset v(inp)={g_inp} v(inn)={g_inn}

* EN high and RANGE from kit inverters
Ven en_n 0 0
Xen en_n 0 0 vdd vdd en sky130_fd_sc_hd__inv_1
Vrg rg_n 0 {(1-rng)*vdd}
Xrg rg_n 0 0 vdd vdd range sky130_fd_sc_hd__inv_1

* microphone, 5 pF in series with v_m
Cm inp m 5p
Vm m inn dc 0 ac {mode==0 ? 1 : 0}

.param stab_probed_begin=0
* The blocks exactly as in bielec, with F and VCMFB broken by balanced Tian
* probes (zero at DC, the driving side is fd* and vcm). Mode 1 injects voltage,
* mode 2 current, and dm sets the sign on the N side.
.nodeset v(fp)={g_inp} v(fn)={g_inn} v(xp)={g_inp} v(xn)={g_inn} v(fdp)={g_inp} v(fdn)={g_inn}
xctrl   en range rdy ack ben sela selb req vdd 0 bielec_ctrl
xbias   ibias ben req pb nb vref rdy ack soft vdd 0 bielec_bias
xcore   inp inn d1p d1n fp fn xp xn sela selb vdd 0 bielec_core
xinbias inp inn fp fn xp xn pb soft vdd 0 bielec_inbias
xstage2 d1p d1n gp gn pb nb vdd 0 bielec_stage2
xout    gp gn fdp fdn outp outn pb vcd vdd 0 bielec_out
xcmfb   outp outn vref pb vcm vdd 0 bielec_cmfb
Vtp fdp fp  dc 0 ac {mode==1 ? 1-cmo : 0}
Itp 0   fdp dc 0 ac {mode==2 ? 1-cmo : 0}
Vtn fdn fn  dc 0 ac {mode==1 ? (1-cmo)*(1-2*dm) : 0}
Itn 0   fdn dc 0 ac {mode==2 ? (1-cmo)*(1-2*dm) : 0}
Vto vcm vcd dc 0 ac {mode==1 ? cmo : 0}
Ito 0   vcm dc 0 ac {mode==2 ? cmo : 0}
.param stab_probed_end=0

* The top netlist for the closed-loop comparison is solved at the end as a
* circuit of its own, which scripts/stab_top.awk writes from this deck with
* the top netlist in place of the probed copy between the two marker
* parameters. With both amplifiers in one matrix, gmin stepping failed in
* range B at tt for one or the other, though each alone converges.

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
let pmv = vector(3)
let fuv = vector(3)
let t1kv = vector(3)
let gmv = vector(3)
set allready = 1

* closed-loop transfer of the probed copy from a ready operating point: the
* plain nodesets, the inputs of an operating point at gmin 1e-11 S, first
* guesses of 0.5 V and 0.6 V (the inputs sit near 0.5 V at slow_cold), and
* finer gmin steps
alterparam mode=0
reset
option itl1=1000 itl2=1000
optran 1 1 1 1n 10n 0
let ready = 0
foreach attempt 1 2 3 4 5
  if ready > 0.5
    break
  end
  if $attempt = 2
    echo "note: not ready; retried from a guess at gmin 1e-11"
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
  if ($attempt = 3) | ($attempt = 4)
    let guess = 0.1*($attempt + 2)
    echo "note: not ready; retried from a guess of $&guess V"
    alterparam g_inp = $&guess
    alterparam g_inn = $&guess
    reset
    option itl1=1000 itl2=1000
    optran 1 1 1 1n 10n 0
  end
  if $attempt = 5
    echo "note: not ready; retried with finer gmin steps"
    reset
    option itl1=1000 itl2=1000 gminfactor=2
    optran 1 1 1 1n 10n 0
  end
  op
  let vs = v(vdd)
  let rangeb = v(range) gt vs/2
  let rdy = v(rdy)
  let soft = v(soft)
  let sela = v(sela)
  let selb = v(selb)
  let selok = rangeb*(selb gt 0.9*vs)*(sela lt 0.1*vs) + (1-rangeb)*(sela gt 0.9*vs)*(selb lt 0.1*vs)
  let ready = (rdy gt 0.9*vs)*(soft lt 0.1)*selok
end
echo "rdy_v = $&rdy"
echo "soft_v = $&soft"
echo "sela_v = $&sela"
echo "selb_v = $&selb"
set range_b = "$&rangeb"
if ready < 0.5
  set allready = 0
end
ac lin 1 1k 1k
let gmcl = 1000*mag(i(vload))
set gmcl = "$&gmcl"

* loops: 0 differential, 1 input CM, 2 output CM
foreach k 0 1 2
  if $k = 0
    alterparam dm=1
    alterparam cmo=0
  end
  if $k = 1
    alterparam dm=0
    alterparam cmo=0
  end
  if $k = 2
    alterparam dm=0
    alterparam cmo=1
  end

  * each probe setting from its own checked operating point
  foreach m 1 2
    alterparam mode=$m
    reset
    option itl1=1000 itl2=1000
    optran 1 1 1 1n 10n 0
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
      let rangeb = v(range) gt vs/2
      let selok = rangeb*(v(selb) gt 0.9*vs)*(v(sela) lt 0.1*vs) + (1-rangeb)*(v(sela) gt 0.9*vs)*(v(selb) lt 0.1*vs)
      let ready = (v(rdy) gt 0.9*vs)*(v(soft) lt 0.1)*selok
    end
    if ready < 0.5
      set allready = 0
    end
    ac dec 20 10 1g
    if $k = 2
      let iv = i(vto)
      let vx = v(vcm)
    else
      let iv = (i(vtp) + (1-2*$k)*(-1)*i(vtn))/2
      let vx = (v(fdp) + (1-2*$k)*(-1)*v(fdn))/2
    end
    if $m = 1
      set voltrun = $curplot
    end
  end

  let t = -1/(1-1/(2*({$voltrun}.iv*vx - {$voltrun}.vx*iv) + {$voltrun}.vx + iv))
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  let funity = -1
  meas ac tlow find tdb at=1k
  meas ac funity when tdb=0 fall=1
  if funity < 0
    set allready = 0
  end
  meas ac phunity find tph at=funity
  * phase is unwrapped from 10 Hz, so a stable loop reads -180 < phase < 0 at unity
  let pmv[$k] = 180 + phunity
  let fuv[$k] = funity
  let t1kv[$k] = tlow

  * gain margin where the phase first reaches -180 degrees
  meas ac f180 when tph=-180 fall=1
  meas ac t180 find tdb at=f180
  let gmv[$k] = -t180
end

* the top netlist, solved alone, from the same ladder of first guesses
shell awk -f $ROOT/scripts/stab_top.awk run.sp
source top.cir

* the new circuit reads its range from the deck's default, so it is set again
alterparam mode=0
alterparam rng=$range_b
reset
option itl1=1000 itl2=1000
optran 1 1 1 1n 10n 0
let ready = 0
foreach attempt 1 2 3 4 5
  if ready > 0.5
    break
  end
  if $attempt = 2
    echo "note: top netlist not ready; retried from a guess at gmin 1e-11"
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
  if ($attempt = 3) | ($attempt = 4)
    let guess = 0.1*($attempt + 2)
    echo "note: top netlist not ready; retried from a guess of $&guess V"
    alterparam g_inp = $&guess
    alterparam g_inn = $&guess
    reset
    option itl1=1000 itl2=1000
    optran 1 1 1 1n 10n 0
  end
  if $attempt = 5
    echo "note: top netlist not ready; retried with finer gmin steps"
    reset
    option itl1=1000 itl2=1000 gminfactor=2
    optran 1 1 1 1n 10n 0
  end
  op
  let vs = v(vdd)
  let rangeb = v(range) gt vs/2
  let selok = rangeb*(v(xdut.selb) gt 0.9*vs)*(v(xdut.sela) lt 0.1*vs) + (1-rangeb)*(v(xdut.sela) gt 0.9*vs)*(v(xdut.selb) lt 0.1*vs)
  let ready = (v(xdut.rdy) gt 0.9*vs)*(v(xdut.soft) lt 0.1)*selok
end
let rdy = v(xdut.rdy)
let soft = v(xdut.soft)
echo "note: RDY and SOFT of the top netlist: $&rdy V and $&soft V"
if ready < 0.5
  echo "note: the top netlist's operating point is not ready"
  set allready = 0
end
ac lin 1 1k 1k
let gmtop = 1000*mag(i(vload))
let clerr = 100*($gmcl/gmtop - 1)

if $allready = 0
  echo "note: an operating point is not ready or a loop has no unity gain; no figures"
else
  let pm_dm = pmv[0]
  let pm_cmi = pmv[1]
  let pm_cmo = pmv[2]
  let fu_dm = fuv[0]
  let fu_cmi = fuv[1]
  let fu_cmo = fuv[2]
  let t1k_dm = t1kv[0]
  let t1k_cmi = t1kv[1]
  let t1k_cmo = t1kv[2]
  let gmarg_dm = gmv[0]
  let gmarg_cmi = gmv[1]
  let gmarg_cmo = gmv[2]
  echo "gm_cl_ma_v = $gmcl"
  echo "cl_err_pct = $&clerr"
  echo "pm_dm_deg = $&pm_dm"
  echo "fu_dm_hz = $&fu_dm"
  echo "t1k_dm_db = $&t1k_dm"
  echo "gmarg_dm_db = $&gmarg_dm"
  echo "pm_cmi_deg = $&pm_cmi"
  echo "fu_cmi_hz = $&fu_cmi"
  echo "t1k_cmi_db = $&t1k_cmi"
  echo "gmarg_cmi_db = $&gmarg_cmi"
  echo "pm_cmo_deg = $&pm_cmo"
  echo "fu_cmo_hz = $&fu_cmo"
  echo "t1k_cmo_db = $&t1k_cmo"
  echo "gmarg_cmo_db = $&gmarg_cmo"
end
.endc
.end
