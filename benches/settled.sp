bielec settled: ac, noise and stability from the -40 C settled inputs
*------------------------------------------------------------------------------
* settled.sp
* Transfer, noise and loop gains at the settled input DC
*------------------------------------------------------------------------------
* A bench run once, outside CI, at slow_cold: the ac, noise and stab figures
* from the input DC that a transient settle reaches, in place of the operating
* point that gmin holds. The range comes from rng.
.param rng=0
.param mode=0 dm=1 cmo=0
.include $ROOT/spice/bielec.spice

* The harness and the probed copy as in stab.sp, so that scripts/stab_top.awk
* writes the top netlist of ac.sp and noise.sp from this deck. The settle and
* the operating points do not depend on mode, dm or cmo.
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
* the probed copy of stab.sp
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

.control
set num_threads=1

* as in the benches: more iterations, and a failed operating point ends in
* the cleared state of a 10 ns transient, which the checks refuse; source and
* reset drop every option, so these lines follow each of them again
option itl1=1000 itl2=1000
optran 1 1 1 1n 10n 0
option gminfactor=2

* ------------------------------------------------------------- settle --

* Each circuit, the probed copy (this deck) and the top netlist, is settled
* as in leak.sp: an operating point at gmin 1e-15 S, then a transient with
* gmin 1e-19 S from it as initial conditions. scripts/ic_deck.awk leaves out
* every name with '#', which drops the model body nodes but also the internal
* nodes of the kit cells; without those the control logic starts from cleared
* latches and opens a new release window. Their .ic lines are written here
* into a file that the awk script reads as the head of the deck (its first
* line is the title). The top netlist, which has no control block, is given
* one on standard input.
*
* The operating point of each analysis starts from .nodeset values of every
* node at the settle's last point. With nodesets alone no operating point
* converged at gmin 1e-19, 1e-18 or 1e-17 S (the direct iteration diverges
* from them, and the gmin and source steps start from zero). INP and INN are
* therefore held at their settled values through 1e30 H, a short at DC and
* about 2e-29 S at 0.01 Hz, and the current that holds them is printed. So
* held, the operating point converges at 1e-18 S; at 1e-19 S gp and gn leave
* the matrix singular, also when they are held too.
set g_op = 1e-18
let t_end = 4e4
let t_keep = t_end - 2000
set t_end = "$&t_end"
set t_keep = "$&t_keep"
set good = 1

* c is 0 for the probed copy, 1 for the top netlist
foreach c 0 1
  if $c = 0
    set cname = stab
    set deck = run.sp
    set nfp = fp
    set nfn = fn
    set nrdy = rdy
    set nsoft = soft
    set nsela = sela
    set nselb = selb
  else
    set cname = top
    shell awk -f $ROOT/scripts/stab_top.awk run.sp
    source top.cir
    alterparam rng=$range_b
    reset
    option itl1=1000 itl2=1000
    optran 1 1 1 1n 10n 0
    option gminfactor=2
    set deck = top.cir
    set nfp = xdut.fp
    set nfn = xdut.fn
    set nrdy = xdut.rdy
    set nsoft = xdut.soft
    set nsela = xdut.sela
    set nselb = xdut.selb
  end

  * ready check at gmin 1e-15 S
  option gmin=1e-15
  op
  print all > ic.txt
  let vs = v(vdd)
  let rangeb = v(range) gt vs/2
  let selok = rangeb*(v($nselb) gt 0.9*vs)*(v($nsela) lt 0.1*vs) + (1-rangeb)*(v($nsela) gt 0.9*vs)*(v($nselb) lt 0.1*vs)
  let ok = (v($nrdy) gt 0.9*vs)*(v($nsoft) lt 0.1)*selok*$good
  set good = "$&ok"
  if $c = 0
    set range_b = "$&rangeb"
  end

  shell sh -c "echo '* settle from the operating point at gmin 1e-15' > extra.txt; grep '#[[:space:]]' ic.txt | sed -e 's/^/.ic v(/' -e 's/#[[:space:]]/#)/' >> extra.txt"
  shell echo .control | awk -v kind=ic -v gmin=1e-19 -v out={$cname}_settle.cir -f $ROOT/scripts/ic_deck.awk ic.txt extra.txt $deck -
  source {$cname}_settle.cir
  alterparam rng=$range_b
  reset
  option itl1=1000 itl2=1000 method=gear
  tran 1 $t_end $t_keep 10 uic

  * the last point as "name = value" lines, before any vector is added
  set wr_vecnames
  set wr_singlescale
  wrdata tail.dat all
  shell sh -c "head -n 1 tail.dat | xargs -n 1 > names.txt"
  shell sh -c "tail -n 1 tail.dat | xargs -n 1 echo '=' > values.txt"
  shell sh -c "paste names.txt values.txt > last.txt; rm tail.dat names.txt values.txt"
  shell cp last.txt {$cname}_last.txt

  * the settle must end ready with the release channels off; the drift is
  * the largest change of F to INP over the last 2000 s
  let n = length(time) - 1
  let vs = v(vdd)[n]
  let ok = (time[n] gt 0.99*$t_end)*(v($nrdy)[n] gt 0.9*vs)*(v($nsoft)[n] lt 0.1)*$good
  set good = "$&ok"
  let vfip = v($nfp) - v(inp)
  let vfin = v($nfn) - v(inn)
  let vfip_s = vfip[n]
  let vfin_s = vfin[n]
  let drift = 1e6*max(vecmax(abs(vfip - vfip_s)), vecmax(abs(vfin - vfin_s)))
  let vfip_mv = 1000*vfip_s
  let vfin_mv = 1000*vfin_s
  let soft_s = v($nsoft)[n]
  set vfip_{$cname} = "$&vfip_s"
  set vfin_{$cname} = "$&vfin_s"
  echo "note: $cname settle at gmin 1e-19 S, range $range_b: F to INP $&vfip_mv mV and $&vfin_mv mV at $t_end s, drift over the last 2000 s $&drift uV, SOFT $&soft_s V"

  * the deck of the operating point: nodesets of every node, inputs held
  shell sh -c "echo '* settled operating point' > extra.txt; grep '#[[:space:]]' last.txt | sed -e 's/^/.nodeset v(/' -e 's/#[[:space:]]/#)/' >> extra.txt"
  shell sh -c "grep '^inp[[:space:]]' last.txt | sed -e 's/^inp[[:space:]]=/Vpinp pinp 0 dc/' >> extra.txt; grep '^inn[[:space:]]' last.txt | sed -e 's/^inn[[:space:]]=/Vpinn pinn 0 dc/' >> extra.txt"
  shell sh -c "echo 'Lpinp pinp inp 1e30' >> extra.txt; echo 'Lpinn pinn inn 1e30' >> extra.txt"
  shell echo .control | awk -v kind=nodeset -v gmin=$g_op -v out={$cname}_op.cir -f $ROOT/scripts/ic_deck.awk last.txt extra.txt $deck -
end

* ---------------------------------------------------- operating point --

* Each circuit state below is checked against the settle: F to INP within
* 1 mV of its last point on each side, RDY high, SOFT low, switches as RANGE
* selects. The operating point is written to op_<circuit>.txt for comparison.
set vcheck = 1e-3

* -------------------------------------------------------- ac and noise --

source top_op.cir
alterparam mode=0
alterparam rng=$range_b
reset
option itl1=1000 itl2=1000
optran 1 1 1 1n 10n 0
option gminfactor=2
op
print all > op_top.txt
let vs = v(vdd)
let rangeb = v(range) gt vs/2
let selok = rangeb*(v(xdut.selb) gt 0.9*vs)*(v(xdut.sela) lt 0.1*vs) + (1-rangeb)*(v(xdut.sela) gt 0.9*vs)*(v(xdut.selb) lt 0.1*vs)
let dp = v(xdut.fp) - v(inp) - $vfip_top
let dn = v(xdut.fn) - v(inn) - $vfin_top
let ok = (v(xdut.rdy) gt 0.9*vs)*(v(xdut.soft) lt 0.1)*selok*(rangeb eq $range_b)*(abs(dp) lt $vcheck)*(abs(dn) lt $vcheck)*$good
set good = "$&ok"
let vfip_mv = 1000*(v(xdut.fp) - v(inp))
let vfin_mv = 1000*(v(xdut.fn) - v(inn))
let ipin_p = i(vpinp)
let ipin_n = i(vpinn)
let rdy = v(xdut.rdy)
let soft = v(xdut.soft)
let sela = v(xdut.sela)
let selb = v(xdut.selb)
echo "note: top netlist at gmin $g_op S: F to INP $&vfip_mv mV and $&vfin_mv mV, holding currents $&ipin_p A and $&ipin_n A, RDY $&rdy V, SOFT $&soft V, SELA $&sela V, SELB $&selb V"

* transfer and high-pass corner as in ac.sp; a corner below its sweep is
* found again from a sweep that starts at 1 nHz, where the holding
* inductors conduct about 2e-22 S
let fstart = 0.01
ac dec 20 0.01 100k
let gm = 1000*mag(i(vload))
set wr_singlescale
set wr_vecnames
wrdata ac_settled.dat gm
let gm1k = -1
meas ac gm1k find gm at=1k
let gmref = gm1k/sqrt(2)
set gm1k = "$&gm1k"
if gm[0] > gmref
  reset
  option itl1=1000 itl2=1000
  optran 1 1 1 1n 10n 0
  option gminfactor=2
  ac dec 20 1n 100k
  let gm = 1000*mag(i(vload))
  let gmref = $gm1k/sqrt(2)
  let fcut = -1
  if gm[0] > gmref
    echo "note: high-pass corner below 1 nHz"
  else
    meas ac fcut when gm=gmref cross=1
  end
  let fhp = fcut
else
  let fcut = -1
  meas ac fcut when gm=gmref cross=1
  let fhp = fcut
end
set fhp = "$&fhp"

* ---------------------------------------------------- every node held --

* For the noise analysis the models add drain and source nodes, which have
* no nodeset, and its operating point then fails even with the inputs held.
* Noise is therefore taken from the top netlist with every node held at the
* settle's last point through 1e30 H (all but the nodes that a voltage source
* already fixes, whose holding would close a loop of voltage sources), so
* only the model's internal nodes are solved. The holding currents are the
* circuit's own currents out of balance at that point. The same circuit gives
* the transfer again, as a check, and the high-pass corner at gmin down to
* 1e-20 S.
shell sh -c "grep -v -e '#body' -e '#dbody' -e '#sbody' -e '#branch' -e '^time[[:space:]]' -e '^vsup[[:space:]]' -e '^en_n[[:space:]]' -e '^rg_n[[:space:]]' -e '^nl[[:space:]]' -e '^m[[:space:]]' top_last.txt > held.txt"
shell sh -c "cut -f1 held.txt | sed 's/.*/Vq_& q_& 0 dc/' > held_v.txt; cut -f2 held.txt | cut -c3- > held_x.txt"
shell sh -c "echo '* every node held' > extra.txt; paste -d ' ' held_v.txt held_x.txt >> extra.txt; cut -f1 held.txt | sed 's/.*/Lq_& q_& & 1e30/' >> extra.txt"
shell echo .control | awk -v kind=nodeset -v gmin=$g_op -v out=top_held.cir -f $ROOT/scripts/ic_deck.awk top_last.txt extra.txt top.cir -
source top_held.cir
alterparam mode=0
alterparam rng=$range_b
reset
option itl1=1000 itl2=1000
optran 1 1 1 1n 10n 0
option gminfactor=2
op
let vs = v(vdd)
let selok = $range_b*(v(xdut.selb) gt 0.9*vs)*(v(xdut.sela) lt 0.1*vs) + (1-$range_b)*(v(xdut.sela) gt 0.9*vs)*(v(xdut.selb) lt 0.1*vs)
let dp = v(xdut.fp) - v(inp) - $vfip_top
let dn = v(xdut.fn) - v(inn) - $vfin_top
let ok = (v(xdut.rdy) gt 0.9*vs)*(v(xdut.soft) lt 0.1)*selok*(abs(dp) lt $vcheck)*(abs(dn) lt $vcheck)*$good
set good = "$&ok"
let q_inp = i(vq_inp)
let q_inn = i(vq_inn)
let q_fp = i(vq_xdut.fp)
let q_fn = i(vq_xdut.fn)
let q_vdd = i(vq_vdd)
echo "note: every node held at gmin $g_op S, holding currents: INP $&q_inp A, INN $&q_inn A, FP $&q_fp A, FN $&q_fn A, VDD $&q_vdd A"

* input noise as in noise.sp, integrated as scripts/post_noise.py does
* (trapezoid in power over frequency, 100 Hz to 10 kHz); range A only
set vn = -1
if $range_b = 0
  noise v(outp,outn) Vm dec 40 100 10k
  setplot previous
  wrdata noise.dat inoise_spectrum
  let f = frequency
  let p = inoise_spectrum*inoise_spectrum
  let k = length(f) - 1
  let area = k*mean(0.5*(p[1,k] + p[0,k-1])*(real(f[1,k]) - real(f[0,k-1])))
  let vn_uv = 1e6*sqrt(area)
  set vn = "$&vn_uv"
end

* the transfer of the held circuit and its corner at gmin 1e-18, 1e-19 and
* 1e-20 S; a corner below the sweep prints as -1
foreach g $g_op 1e-19 1e-20
  reset
  option itl1=1000 itl2=1000
  optran 1 1 1 1n 10n 0
  option gminfactor=2
  option gmin=$g
  ac dec 20 1n 100k
  let gm = 1000*mag(i(vload))
  meas ac gm1k_held find gm at=1k
  let gmref = gm1k_held/sqrt(2)
  let fcut_held = -1
  if gm[0] < gmref
    meas ac fcut_held when gm=gmref cross=1
  end
  echo "note: every node held at gmin $g S: transfer at 1 kHz $&gm1k_held mA/V, high-pass corner $&fcut_held Hz"
end

* ------------------------------------------------------------ stability --

* the loops of stab.sp from the settled probed copy; every probe setting
* from its own checked operating point
source stab_op.cir

* closed-loop transfer of the probed copy, against the top netlist's above
alterparam mode=0
alterparam rng=$range_b
reset
option itl1=1000 itl2=1000
optran 1 1 1 1n 10n 0
option gminfactor=2
op
print all > op_stab.txt
let vs = v(vdd)
let rangeb = v(range) gt vs/2
let selok = rangeb*(v(selb) gt 0.9*vs)*(v(sela) lt 0.1*vs) + (1-rangeb)*(v(sela) gt 0.9*vs)*(v(selb) lt 0.1*vs)
let dp = v(fp) - v(inp) - $vfip_stab
let dn = v(fn) - v(inn) - $vfin_stab
let ok = (v(rdy) gt 0.9*vs)*(v(soft) lt 0.1)*selok*(rangeb eq $range_b)*(abs(dp) lt $vcheck)*(abs(dn) lt $vcheck)*$good
set good = "$&ok"
let vfip_mv = 1000*(v(fp) - v(inp))
let vfin_mv = 1000*(v(fn) - v(inn))
let ipin_p = i(vpinp)
let ipin_n = i(vpinn)
let rdy = v(rdy)
let soft = v(soft)
let sela = v(sela)
let selb = v(selb)
echo "note: probed copy at gmin $g_op S: F to INP $&vfip_mv mV and $&vfin_mv mV, holding currents $&ipin_p A and $&ipin_n A, RDY $&rdy V, SOFT $&soft V, SELA $&sela V, SELB $&selb V"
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
  foreach m 1 2
    alterparam mode=$m
    reset
    option itl1=1000 itl2=1000
    optran 1 1 1 1n 10n 0
    option gminfactor=2
    op
    let vs = v(vdd)
    let rangeb = v(range) gt vs/2
    let selok = rangeb*(v(selb) gt 0.9*vs)*(v(sela) lt 0.1*vs) + (1-rangeb)*(v(sela) gt 0.9*vs)*(v(selb) lt 0.1*vs)
    let dp = v(fp) - v(inp) - $vfip_stab
    let dn = v(fn) - v(inn) - $vfin_stab
    let ok = (v(rdy) gt 0.9*vs)*(v(soft) lt 0.1)*selok*(abs(dp) lt $vcheck)*(abs(dn) lt $vcheck)*$good
    set good = "$&ok"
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
    set good = 0
  end
  meas ac phunity find tph at=funity
  let pm = 180 + phunity
  set pm_{$k} = "$&pm"
  set fu_{$k} = "$&funity"
  set t1k_{$k} = "$&tlow"
  meas ac f180 when tph=-180 fall=1
  meas ac t180 find tdb at=f180
  let gmarg = -t180
  set gmarg_{$k} = "$&gmarg"
end

* -------------------------------------------------------------- figures --

if $good = 1
  let clerr = 100*($gmcl/$gm1k - 1)
  echo "gm_ma_v = $gm1k"
  echo "fhp_hz = $fhp"
  if $range_b = 0
    echo "vn_a_uv = $vn"
  end
  echo "gm_cl_ma_v = $gmcl"
  echo "cl_err_pct = $&clerr"
  echo "pm_dm_deg = $pm_0"
  echo "fu_dm_hz = $fu_0"
  echo "t1k_dm_db = $t1k_0"
  echo "gmarg_dm_db = $gmarg_0"
  echo "pm_cmi_deg = $pm_1"
  echo "fu_cmi_hz = $fu_1"
  echo "t1k_cmi_db = $t1k_1"
  echo "gmarg_cmi_db = $gmarg_1"
  echo "pm_cmo_deg = $pm_2"
  echo "fu_cmo_hz = $fu_2"
  echo "t1k_cmo_db = $t1k_2"
  echo "gmarg_cmo_db = $gmarg_2"
else
  echo "note: a settle or an operating point is not ready or not on the settled point, or a loop has no unity gain; no figures"
end
.endc
.end
