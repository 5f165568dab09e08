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
Ilkp 0 inp dc 0
Ilkn 0 inn dc 0

Xdut inp inn outp outn ibias en range vdd 0 bielec

* the temperature as a node, for the control block
Btemp temp_c 0 v=temper

.control
set num_threads=1

* The inputs are held by leakage alone, so the operating point needs gmin
* stepping with more iterations than the defaults. Where that still fails, the
* transient operating point runs from power-up until the release window that
* RDY opens has closed, because a shorter one ends in the cleared state.
option itl1=1000 itl2=1000
optran 1 1 1 50u 150m 0

* finer gmin steps once gmin is cut
option gminfactor=2

* Results are kept in shell variables, because every op starts a new plot.

* ---------------------------------------------------------------- ready --

op
let vs = v(vdd)
let rdy_v = v(xdut.rdy)
let soft_v = v(xdut.soft)
let sela_v = v(xdut.sela)
let selb_v = v(xdut.selb)
let ready = (rdy_v gt 0.9*vs)*(sela_v gt 0.9*vs)*(selb_v lt 0.1*vs)*(soft_v lt 0.1)
echo "rdy_v = $&rdy_v"
echo "soft_v = $&soft_v"
echo "sela_v = $&sela_v"
echo "selb_v = $&selb_v"
set good = "$&ready"

* gmin at least a thousand times below the pfets' own conductance, about
* 1.5e-10 S at 85 C and 4e-13 S at 27 C, then cut tenfold again. At -40 C the
* pfets conduct about 1e-17 S and no operating point of the amplifier converges
* with gmin below 1e-14 S, so no figure is printed there. The stated port
* limit is 4 fA at 27 C and 1.5 pA at 85 C.
let tc = v(temp_c)
let gmin0 = 0
let limit = 0
let factor = 2
if tc gt 0
  let gmin0 = 1e-16
  let limit = 4f
end
if tc gt 60
  let gmin0 = 1e-14
  let limit = 1.5p
  let factor = 1.5
end
set gmin0 = "$&gmin0"
set limit = "$&limit"
set factor = "$&factor"
let gmin1 = $gmin0/10
set gmin1 = "$&gmin1"
option gminfactor=$factor
if $gmin0 = 0
  set good = 0
  echo "note: no gmin at -40 C is both a thousand times below the pfets' conductance and convergent"
end

* ------------------------------------------------------------- search --

if $good = 1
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

if $good = 1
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

* -------------------------------------------------------------- figures --

if $good = 1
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
else
  echo "note: not ready, or a leakage figure could not be found free of gmin; no figure"
end
.endc
.end
