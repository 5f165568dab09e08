bielec model loop: operating point, input noise and differential loop gain
*------------------------------------------------------------------------------
* loop.sp
* Blocks wired as in bielec, F broken by balanced Tian probes
*------------------------------------------------------------------------------
.include header.spice
.include cells.spice

* supply, reference current and next stage as in the amplifier's benches
Vsup vsup 0 {vdd}
Rsup vsup vdd 1
Iref 0 ibias 1u
Rref ibias 0 100meg noisy=0
Cref ibias 0 1p
Rl outn nl 10k noisy=0
Vload nl outp 0
Clp outp 0 0.5p
Cln outn 0 0.5p

* EN high, RANGE low, from kit inverters
Ven en_n 0 0
Xen en_n 0 0 vdd vdd en sky130_fd_sc_hd__inv_1
Vrg rg_n 0 {vdd}
Xrg rg_n 0 0 vdd vdd range sky130_fd_sc_hd__inv_1

* microphone, 5 pF in series with v_m; its ac drive is set per analysis
Cm inp m 5p
Vm m inn dc 0 ac 0

* the blocks exactly as in bielec, with F broken by the probes
xctrl   en range rdy ack ben sela selb req vdd 0 bielec_ctrl
xbias   ibias ben req pb nb vref rdy ack soft vdd 0 bielec_bias
xcore   inp inn d1p d1n fp fn xp xn sela selb vdd 0 bielec_core
xinbias inp inn fp fn xp xn pb soft vdd 0 bielec_inbias
xstage2 d1p d1n gp gn pb nb vdd 0 bielec_stage2
xout    gp gn fdp fdn outp outn pb vcmfb vdd 0 bielec_out
xcmfb   outp outn vref pb vcmfb vdd 0 bielec_cmfb

* Tian probes, zero at DC, driven in antiphase on the two sides
Vtp fdp fp  dc 0 ac 0
Itp 0   fdp dc 0 ac 0
Vtn fdn fn  dc 0 ac 0
Itn 0   fdn dc 0 ac 0

* first guesses of the inputs, F and X; retried from a higher gmin
.param g_inp=0.4 g_inn=0.4
.nodeset v(inp)={g_inp} v(inn)={g_inn} v(fp)={g_inp} v(fn)={g_inn} v(xp)={g_inp} v(xn)={g_inn}

* first guesses of the PB loop, as in the harness benches; without them the
* operating point at slow_cold fell back to its transient, inputs unsettled
.nodeset v(pb)=0.48 v(nb)=0.82 v(xbias.pb_drain)=1.06

.control
set num_threads=1

* operating point as in the stability bench
option itl1=1000 itl2=1000
optran 1 1 1 50u 150m 0

* bias ready, switches in range A, release off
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
    option gmin=1e-12
  end
  op
  let vs = v(vdd)
  let ready = (v(rdy) gt 0.9*vs)*(v(soft) lt 0.1)*(v(sela) gt 0.9*vs)*(v(selb) lt 0.1*vs)
end
let rdy = v(rdy)
let soft = v(soft)
let sela = v(sela)
let selb = v(selb)
echo "rdy_v = $&rdy"
echo "soft_v = $&soft"
echo "sela_v = $&sela"
echo "selb_v = $&selb"

if ready > 0.5
  * node voltages for the block decks, and the quiet load current
  let ios = 1e6*i(vload)
  echo "ios_ua = $&ios"
  foreach node inp inn fp fn xp xn d1p d1n gp gn outp outn pb vcmfb vref soft vdd
    let level = v($node)
    echo "v_$node = $&level"
  end

  * input noise referred to v_m; the load is noiseless
  alter @vm[acmag] = 1
  noise v(outp,outn) vm dec 40 100 10k
  setplot previous
  set wr_singlescale
  set wr_vecnames
  wrdata loop_noise.dat inoise_spectrum
  alter @vm[acmag] = 0

  * differential loop: voltage injection, then current injection
  alter @vtp[acmag] = 1
  alter @vtn[acmag] = -1
  ac lin 1 1k 1k
  let iv = (i(vtp) - i(vtn))/2
  let vx = (v(fdp) - v(fdn))/2
  set voltrun = $curplot
  alter @vtp[acmag] = 0
  alter @vtn[acmag] = 0
  alter @itp[acmag] = 1
  alter @itn[acmag] = -1
  ac lin 1 1k 1k
  let iv = (i(vtp) - i(vtn))/2
  let vx = (v(fdp) - v(fdn))/2
  let t = -1/(1-1/(2*({$voltrun}.iv*vx - {$voltrun}.vx*iv) + {$voltrun}.vx + iv))
  let t_re = real(t)
  let t_im = imag(t)
  echo "loop_re = $&t_re"
  echo "loop_im = $&t_im"
else
  echo "note: the operating point is not ready; no figures"
end
.endc
.end
