bielec leak: one-sided input leakage against the leakage pfets
*------------------------------------------------------------------------------
* leak.sp
* Port leakage limit, R_p per side and the 0.9 pA case
*------------------------------------------------------------------------------
.param rng=0
.include $ROOT/spice/bielec.spice
.include $ROOT/benches/harness.spice

* EN high and RANGE from kit inverters
Ven en_n 0 0
Xen en_n 0 0 vdd vdd en sky130_fd_sc_hd__inv_1
Vrg rg_n 0 {(1-rng)*vdd}
Xrg rg_n 0 0 vdd vdd range sky130_fd_sc_hd__inv_1

* quiet microphone, leakage into INP or INN alone
Cm inp m 5p
Vm m inn 0
Ilkn 0 inn dc 0

* At -40 C the inputs settle by a transient, and INP takes its leakage from a
* schedule: quiet for 2 ts, the stated limit for ts, a step of 20 aA for ts to
* find R_p, then 0.9 pA ramped in over 300 s. The first level is longer because
* the inputs settle from the operating point over some 2e4 s. A step of 0.9 pA
* stopped the transient on a time step too small.
.param ts=2e4 ilk_cold=5e-18 ilk_step=20e-18
Ilkp 0 inp dc 0 pwl(0 0 {2*ts} 0 {2*ts+1} {ilk_cold} {3*ts} {ilk_cold} {3*ts+1} {ilk_step}
+ {4*ts} {ilk_step} {4*ts+300} 0.9p)

Xdut inp inn outp outn ibias en range vdd 0 bielec

* the temperature as a node, for the control block
Btemp temp_c 0 v=temper

.control
set num_threads=1

* The inputs are held by leakage alone, so the operating point needs gmin
* stepping with more iterations than the defaults. The transient operating
* point that ngspice falls back to is cut to 10 ns, so a failed operating
* point ends in the cleared state and gives no figure. A longer fallback would
* end with the inputs unsettled, because R_p Ct is seconds or more below 85 C.
option itl1=1000 itl2=1000
optran 1 1 1 1n 10n 0

* finer gmin steps once gmin is cut
option gminfactor=2

* Results are kept in shell variables, because every op starts a new plot.

* ---------------------------------------------------------------- ready --

* Gmin and source stepping can fail on the PB follower loop and fall back
* short of ready (tt, range B), and the same operating point solved again
* from that point converges, so a point short of ready gets one more solution.
op
if v(xdut.rdy) lt 0.9*v(vdd)
  echo "note: not ready; solved again from that point"
  op
end
let vs = v(vdd)
let rdy_v = v(xdut.rdy)
let soft_v = v(xdut.soft)
let sela_v = v(xdut.sela)
let selb_v = v(xdut.selb)
let rangeb = v(range) gt vs/2
let selok = rangeb*(selb_v gt 0.9*vs)*(sela_v lt 0.1*vs) + (1-rangeb)*(sela_v gt 0.9*vs)*(selb_v lt 0.1*vs)
let ready = (rdy_v gt 0.9*vs)*selok*(soft_v lt 0.1)
echo "rdy_v = $&rdy_v"
echo "soft_v = $&soft_v"
echo "sela_v = $&sela_v"
echo "selb_v = $&selb_v"
set good = "$&ready"
set rng_b = "$&rangeb"

* gmin at least a thousand times below the pfets' own conductance, about
* 1.5e-10 S at 85 C and 4e-13 S at 27 C, then cut tenfold again. The stated
* port limit is 4 fA at 27 C and 1.5 pA at 85 C. At -40 C the pfets conduct
* about 1e-17 S, no operating point converges that far below it, and the
* inputs are settled by a transient instead (below).
let tc = v(temp_c)
let gmin0 = 1e-16
let limit = 4f
let factor = 2
if tc gt 60
  let gmin0 = 1e-14
  let limit = 1.5p
  let factor = 1.5
end
set cold = 0
if tc lt 0
  set cold = 1
end
set gmin0 = "$&gmin0"
set limit = "$&limit"
set factor = "$&factor"
let gmin1 = $gmin0/10
set gmin1 = "$&gmin1"
option gminfactor=$factor

* ------------------------------------------------------------ F to INP --

* quiet inputs at the first gmin, both sides, in the range that RANGE selects
if ($good = 1) & ($cold = 0)
  option gmin=$gmin0
  alter @ilkp[dc] = 0
  alter @ilkn[dc] = 0
  op
  if v(xdut.rdy) lt 0.9*v(vdd)
    echo "note: not ready at gmin $gmin0 S; solved again from that point"
    op
  end
  let ok = (v(xdut.rdy) gt 0.9*v(vdd))*$good
  set good = "$&ok"
  let vfi = 1000*max(abs(v(inp) - v(xdut.fp)), abs(v(inn) - v(xdut.fn)))
  set vfi = "$&vfi"
end

* ------------------------------------------------------------- search --

if ($good = 1) & ($cold = 0)
  foreach k 0 1
    if $k = 0
      set g = $gmin0
    else
      set g = $gmin1
    end
    option gmin=$g

    * effective R_p of each side from two operating points; a release channel
    * left on would pull it far below the pfets' own
    foreach side p n
      alter @ilkp[dc] = 0
      alter @ilkn[dc] = 0
      op
      if v(xdut.rdy) lt 0.9*v(vdd)
        echo "note: not ready at gmin $g S; solved again from that point"
        op
      end
      let v0 = v(in{$side}) - v(xdut.f{$side})
      set v0 = "$&v0"
      * the first step, a hundredth of the stated limit, finds the scale; the
      * second moves the input by 2 mV
      let first = $limit/100
      set step = "$&first"
      repeat 2
        alter @ilk{$side}[dc] = $step
        op
        let dv = v(in{$side}) - v(xdut.f{$side}) - $v0
        let r = dv/$step
        let ok = (v(xdut.rdy) gt 0.9*v(vdd))*$good
        set good = "$&ok"
        let next = 2m/abs(r)
        set r = "$&r"
        set step = "$&next"
      end
      let ok = ($r gt 0)*$good
      set good = "$&ok"
      set rp_{$side} = "$r"
    end
    alter @ilkn[dc] = 0

    * largest leakage into INP, then out of it, that keeps the load current
    * within 1 uA: secant steps on log current against log load current from
    * the estimate 20 mV / R_p, which stop within 0.1% of 1 uA
    let ilin = 20m/$rp_p
    set ilin = "$&ilin"
    foreach d 1 -1
      set ia = $ilin
      let ib = $ilin/2
      set ib = "$&ib"
      foreach pt 0 1
        if $pt = 0
          let ival = $d*$ia
        else
          let ival = $d*$ib
        end
        set ival = "$&ival"
        alter @ilkp[dc] = $ival
        op
        let ok = (v(xdut.rdy) gt 0.9*v(vdd))*$good
        set good = "$&ok"
        let load = abs(i(vload))
        if $pt = 0
          set loada = "$&load"
        else
          set loadb = "$&load"
        end
      end
      repeat 4
        let far = abs($loada/1u - 1) gt 1m
        if far
          let slope = (ln($loada) - ln($loadb))/(ln($ia) - ln($ib))
          let inext = exp(ln($ia) + (ln(1u) - ln($loada))/slope)
          set slope = "$&slope"
          set ib = "$ia"
          set loadb = "$loada"
          set ia = "$&inext"
          let ival = $d*$ia
          set ival = "$&ival"
          alter @ilkp[dc] = $ival
          op
          let ok = (v(xdut.rdy) gt 0.9*v(vdd))*($slope gt 0)*$good
          set good = "$&ok"
          let load = abs(i(vload))
          set loada = "$&load"
        end
      end
      let ok = (abs($loada/1u - 1) lt 1m)*$good
      set good = "$&ok"
      if $d = 1
        set lim_in = "$ia"
      else
        set lim_out = "$ia"
      end
    end
    alter @ilkp[dc] = 0

    let rp = min($rp_p, $rp_n)
    let lim = min($lim_in, $lim_out)
    set rpmin_{$k} = "$&rp"
    set lim_{$k} = "$&lim"
    if $k = 0
      set rp_p0 = "$rp_p"
      set rp_n0 = "$rp_n"
    end
  end
end

* ------------------------------------------------- stated limit, 0.9 pA --

if ($good = 1) & ($cold = 0)
  option gmin=$gmin0
  alter @ilkp[dc] = $limit
  op
  let ok = (v(xdut.rdy) gt 0.9*v(vdd))*$good
  set good = "$&ok"
  let ios = 1e6*i(vload)
  set ios = "$&ios"
  alter @ilkp[dc] = 0.9p
  op
  let ok = (v(xdut.rdy) gt 0.9*v(vdd))*$good
  set good = "$&ok"
  let ios09 = 1e6*i(vload)
  let vfi09 = 1000*(v(inp) - v(xdut.fp))
  set ios09 = "$&ios09"
  set vfi09 = "$&vfi09"
end

* ------------------------------------------------------- -40 C settle --

* No operating point converges at -40 C with gmin below about 1e-16 S, and a
* transient keeps the gmin that its operating point started with. The settle
* therefore starts from the operating point at 1e-15 S as initial conditions
* (uic), in a copy of this deck written by scripts/ic_deck.awk with gmin cut
* to 1e-19 S, and again with 1e-20 S for the tenfold check. The model's
* internal body nodes cannot be named in .ic, start at 0 V and settle within
* the first steps; the maximum step of 10 s keeps ngspice's smallest step,
* a fixed share of it, below what those first steps need. The figures come
* from the run at 1e-20 S. Every level is read just before it ends.
if ($good = 1) & ($cold = 1)
  let ts = 2e4
  let t_end = 4*ts + 1000
  let t_q = 2*ts - 100
  let t_s = 3*ts - 100
  let t_r = 4*ts - 100
  set t_end = "$&t_end"
  set t_q = "$&t_q"
  set t_s = "$&t_s"
  set t_r = "$&t_r"
  option gmin=1e-15
  op
  print all > cold_ic.txt
  let ok = (v(xdut.rdy) gt 0.9*v(vdd))*(v(xdut.soft) lt 0.1)*$good
  set good = "$&ok"
end
if ($good = 1) & ($cold = 1)
  foreach g 1e-19 1e-20
    shell awk -v kind=ic -v gmin=$g -v out=cold.cir -f $ROOT/scripts/ic_deck.awk cold_ic.txt run.sp
    source cold.cir
    option method=gear
    save v(inp) v(inn) v(xdut.fp) v(xdut.fn) v(vdd) v(xdut.rdy) v(xdut.soft) v(xdut.sela) v(xdut.selb) i(vload)
    save @m.xdut.xinbias.xlpr.msky130_fd_pr__pfet_01v8[id] @m.xdut.xinbias.xlpf.msky130_fd_pr__pfet_01v8[id]
    save @m.xdut.xinbias.xrpf.msky130_fd_pr__nfet_01v8[ibd] @m.xdut.xinbias.xrpf.msky130_fd_pr__nfet_01v8[id]
    tran 1 $t_end 0 10 uic

    * the run must end ready, with the release channels off
    let n = length(time) - 1
    let vs_n = v(vdd)[n]
    let sela_n = v(xdut.sela)[n] gt 0.5*vs_n
    let selb_n = v(xdut.selb)[n] gt 0.5*vs_n
    let sel_n = $rng_b*selb_n*(1 - sela_n) + (1 - $rng_b)*sela_n*(1 - selb_n)
    let ok = (time[n] gt 0.99*$t_end)*(v(xdut.rdy)[n] gt 0.9*vs_n)*(v(xdut.soft)[n] lt 0.1)*sel_n*$good
    set good = "$&ok"

    let vfip = v(inp) - v(xdut.fp)
    let vfin = v(inn) - v(xdut.fn)
    let load = i(vload)
    meas tran vp_q find vfip at=$t_q
    meas tran vn_q find vfin at=$t_q
    meas tran io_q find load at=$t_q
    meas tran io_s find load at=$t_s
    meas tran vp_r find vfip at=$t_r
    let rp = (vp_r - vp_q)/20e-18
    let ok = (rp gt 0)*$good
    set good = "$&ok"
    let vfi_g = 1000*max(abs(vp_q), abs(vn_q))
    let ios_g = 1e6*io_s
    let iq_g = 1e6*io_q
    let ios09_g = 1e6*load[n]
    let vfi09_g = 1000*vfip[n]
    if $g = 1e-19
      set rp_a = "$&rp"
      set ios_a = "$&ios_g"
      set vfi_a = "$&vfi_g"
      set ios09_a = "$&ios09_g"
    else
      set rp_p0 = "$&rp"
      set ios = "$&ios_g"
      set vfi = "$&vfi_g"
      set ios09 = "$&ios09_g"
      set vfi09 = "$&vfi09_g"
    end
    echo "note: -40 C settle at gmin $g S: quiet load current $&iq_g uA, F to INP $&vp_q V and $&vn_q V, R_p $&rp Ohm from a 20 aA step"
    * the currents at INP at the quiet level: the leakage pfets' channels, and
    * the channel and drain junction of the release channel INP to F
    let c_lpr = @m.xdut.xinbias.xlpr.msky130_fd_pr__pfet_01v8[id]
    let c_lpf = @m.xdut.xinbias.xlpf.msky130_fd_pr__pfet_01v8[id]
    let c_rpj = @m.xdut.xinbias.xrpf.msky130_fd_pr__nfet_01v8[ibd]
    let c_rpd = @m.xdut.xinbias.xrpf.msky130_fd_pr__nfet_01v8[id]
    meas tran i_lpr find c_lpr at=$t_q
    meas tran i_lpf find c_lpf at=$t_q
    meas tran i_rpj find c_rpj at=$t_q
    meas tran i_rpd find c_rpd at=$t_q
    echo "note: -40 C settle at gmin $g S, currents at INP (A): leakage pfets $&i_lpr and $&i_lpf, release channel INP to F $&i_rpd in its channel and $&i_rpj in its drain junction"
  end
end
if ($good = 1) & ($cold = 1)
  let shift_v = 100*abs($vfi/$vfi_a - 1)
  let shift_i = 100*max(abs($ios/$ios_a - 1), abs($ios09/$ios09_a - 1))
  let shift_r = 100*abs($rp_p0/$rp_a - 1)
  let shift = max(max(shift_v, shift_i), shift_r)
  set shift_v = "$&shift_v"
  set shift_i = "$&shift_i"
  set shift_r = "$&shift_r"
  set shift = "$&shift"
  set limit = 5e-18
  echo "note: -40 C settle, the stated port limit is 5 aA into INP"
end

* -------------------------------------------------------------- figures --

if ($good = 1) & ($cold = 0)
  let rp_p = $rp_p0/1e9
  let rp_n = $rp_n0/1e9
  let ileak_max = 1e15*$lim_0
  let stated = 1e15*$limit
  let shift = max(100*abs($lim_1/$lim_0 - 1), 100*abs($rpmin_1/$rpmin_0 - 1))
  echo "rp_p_gohm = $&rp_p"
  echo "rp_n_gohm = $&rp_n"
  echo "ileak_max_fa = $&ileak_max"
  echo "gmin_shift_pct = $&shift"
  echo "ileak_stated_fa = $&stated"
  echo "ios_ua = $ios"
  echo "ios_09pa_ua = $ios09"
  echo "vfi_09pa_mv = $vfi09"
  echo "vfi_mv = $vfi"
end
* At -40 C each figure counts only where the tenfold cut of gmin moves it by
* 5% or less; the largest shift is always printed.
if ($good = 1) & ($cold = 1)
  echo "gmin_shift_pct = $shift"
  echo "note: -40 C shifts between gmin 1e-19 S and 1e-20 S: F to INP $shift_v %, load current $shift_i %, R_p $shift_r %"
  let valid = $shift_v le 5
  if valid
    echo "vfi_mv = $vfi"
  end
  let valid = $shift_i le 5
  if valid
    let stated = 1e15*$limit
    echo "ileak_stated_fa = $&stated"
    echo "ios_ua = $ios"
    echo "ios_09pa_ua = $ios09"
    echo "vfi_09pa_mv = $vfi09"
  end
  let valid = $shift_r le 5
  if valid
    let rp_p = $rp_p0/1e9
    echo "rp_p_gohm = $&rp_p"
  end
end
if $good = 0
  echo "note: not ready, or a leakage figure could not be found free of gmin; no figure"
end
.endc
.end
