bielec stab: loop gains by balanced Tian probes
*------------------------------------------------------------------------------
* stab.sp
* Differential, input CM and output CM loops; range from rng
*------------------------------------------------------------------------------
.param rng=0 mode=1 dm=1 cmo=0
.include $ROOT/spice/bielec.spice
.include $ROOT/benches/harness.spice

* EN high and RANGE from kit inverters
Ven en_n 0 0
Xen en_n 0 0 vdd vdd en sky130_fd_sc_hd__inv_1
Vrg rg_n 0 {(1-rng)*vdd}
Xrg rg_n 0 0 vdd vdd range sky130_fd_sc_hd__inv_1

* microphone, 5 pF in series with v_m
Cm inp m 5p
Vm m inn dc 0 ac {mode==0 ? 1 : 0}

* the blocks exactly as in bielec, with F and VCMFB broken by the probes
xctrl   en range rdy ack ben sela selb req vdd 0 bielec_ctrl
xbias   ibias ben req pb nb vref rdy ack soft vdd 0 bielec_bias
xcore   inp inn d1p d1n fp fn xp xn sela selb vdd 0 bielec_core
xinbias inp inn fp fn xp xn pb soft vdd 0 bielec_inbias
xstage2 d1p d1n gp gn pb nb vdd 0 bielec_stage2
xout    gp gn fdp fdn outp outn pb vcd vdd 0 bielec_out
xcmfb   outp outn vref pb vcm vdd 0 bielec_cmfb

* the top netlist on its own supply current, mic and load, for comparison
Cm2 inp2 m2 5p
Vm2 m2 inn2 dc 0 ac {mode==0 ? 1 : 0}
Iref2 0 ibias2 1u
Rref2 ibias2 0 100meg noisy=0
Cref2 ibias2 0 1p
Rl2 outn2 nl2 10k noisy=0
Vload2 nl2 outp2 0
Clp2 outp2 0 0.5p
Cln2 outn2 0 0.5p
Xdut inp2 inn2 outp2 outn2 ibias2 en range vdd 0 bielec

* Tian probes: zero at DC; the driving side is fd* and vcm.
* mode 1 injects voltage, mode 2 current; dm sets the sign on the N side.
Vtp fdp fp  dc 0 ac {mode==1 ? 1-cmo : 0}
Itp 0   fdp dc 0 ac {mode==2 ? 1-cmo : 0}
Vtn fdn fn  dc 0 ac {mode==1 ? (1-cmo)*(1-2*dm) : 0}
Itn 0   fdn dc 0 ac {mode==2 ? (1-cmo)*(1-2*dm) : 0}
Vto vcm vcd dc 0 ac {mode==1 ? cmo : 0}
Ito 0   vcm dc 0 ac {mode==2 ? cmo : 0}

.control
set num_threads=1

* closed-loop transfer with the probes in place
alterparam mode=0
reset
op
ac lin 1 1k 1k
let gmcl = 1000*mag(i(vload))
let gmtop = 1000*mag(i(vload2))
let clerr = 100*(gmcl/gmtop - 1)
echo "gm_cl_ma_v = $&gmcl"
echo "cl_err_pct = $&clerr"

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

  alterparam mode=1
  reset
  ac dec 20 10 1g
  if $k = 2
    let iv = i(vto)
    let vx = v(vcm)
  else
    let iv = (i(vtp) + (1-2*$k)*(-1)*i(vtn))/2
    let vx = (v(fdp) + (1-2*$k)*(-1)*v(fdn))/2
  end
  set voltrun = $curplot

  alterparam mode=2
  reset
  ac dec 20 10 1g
  if $k = 2
    let iv = i(vto)
    let vx = v(vcm)
  else
    let iv = (i(vtp) + (1-2*$k)*(-1)*i(vtn))/2
    let vx = (v(fdp) + (1-2*$k)*(-1)*v(fdn))/2
  end

  let t = -1/(1-1/(2*({$voltrun}.iv*vx - {$voltrun}.vx*iv) + {$voltrun}.vx + iv))
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac tlow find tdb at=1k
  meas ac funity when tdb=0 fall=1
  meas ac phunity find tph at=funity
  let pm = 180 + phunity
  * phase is unwrapped from 10 Hz, so a stable loop reads -180 < phase < 0 at unity
  if $k = 0
    echo "pm_dm_deg = $&pm"
    echo "fu_dm_hz = $&funity"
    echo "t1k_dm_db = $&tlow"
  end
  if $k = 1
    echo "pm_cmi_deg = $&pm"
    echo "fu_cmi_hz = $&funity"
    echo "t1k_cmi_db = $&tlow"
  end
  if $k = 2
    echo "pm_cmo_deg = $&pm"
    echo "fu_cmo_hz = $&funity"
    echo "t1k_cmo_db = $&tlow"
  end
end
.endc
.end
