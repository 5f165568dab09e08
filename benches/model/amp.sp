bielec model amp: range A transfer of the whole amplifier at 1 kHz
*------------------------------------------------------------------------------
* amp.sp
* Whole amplifier, range A, 1 kHz, for the model's comparison
*------------------------------------------------------------------------------
.include header.spice
.include cells.spice
.include spice/bielec.spice
.include benches/harness.spice
.include benches/bias_guess.spice

* EN high, RANGE low, from kit inverters
Ven en_n 0 0
Xen en_n 0 0 vdd vdd en sky130_fd_sc_hd__inv_1
Vrg rg_n 0 {vdd}
Xrg rg_n 0 0 vdd vdd range sky130_fd_sc_hd__inv_1

* microphone, 5 pF in series with v_m
Cm inp m 5p
Vm m inn dc 0 ac 1

Xdut inp inn outp outn ibias en range vdd 0 bielec

.control
set num_threads=1

* operating point as in the ac bench: gmin stepping with more iterations,
* then the transient fallback until the release window has closed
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
  let ready = (v(xdut.rdy) gt 0.9*vs)*(v(xdut.soft) lt 0.1)*(v(xdut.sela) gt 0.9*vs)*(v(xdut.selb) lt 0.1*vs)
end
let rdy = v(xdut.rdy)
let soft = v(xdut.soft)
let sela = v(xdut.sela)
let selb = v(xdut.selb)
echo "rdy_v = $&rdy"
echo "soft_v = $&soft"
echo "sela_v = $&sela"
echo "selb_v = $&selb"

if ready > 0.5
  ac lin 1 1k 1k
  let gm = 1000*mag(i(vload))
  let phase = 180/pi*cph(i(vload))
  echo "gm_ma_v = $&gm"
  echo "phase_deg = $&phase"
else
  echo "note: the operating point is not ready; no figures"
end
.endc
.end
