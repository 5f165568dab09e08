bielec model feedback: R1, Ct in both ranges and R_p from the core and input bias
*------------------------------------------------------------------------------
* feedback.sp
* Core and input bias at the amplifier's operating point
*------------------------------------------------------------------------------
.include header.spice
.include cells.spice
.include params.spice

* inputs and F held at their operating levels; D1 loaded as stage 2 holds it
Vinp inp 0 dc {v_inp} ac 1
Vinn inn 0 dc {v_inn} ac 1
Vfp  fp  0 dc {v_fp}
Vfn  fn  0 dc {v_fn}
Vd1p d1p 0 dc {v_d1p}
Vd1n d1n 0 dc {v_d1n}
Vdd  vdd 0 dc {vdd}
Vpb  pb  0 dc {v_pb}
Vsoft soft 0 dc {v_soft}

* range A to start
Vsela sela 0 dc {vdd}
Vselb selb 0 dc 0

xcore   inp inn d1p d1n fp fn xp xn sela selb vdd 0 bielec_core
xinbias inp inn fp fn xp xn pb soft vdd 0 bielec_inbias

.control
set num_threads=1

* results kept in the constant plot, which every analysis can read
let w = 2*pi*1000
let held = vector(9)
let vs = 0
let fp0 = 0
let fp1 = 0
let inp0 = 0
let inn0 = 0
let cta = 0

* R1 from a 10 mV step on FP
op
let vs[0] = v(vdd)
let fp0[0] = v(fp)
let fp1[0] = v(fp) + 10m
let inp0[0] = v(inp)
let inn0[0] = v(inn)
let held[0] = i(vfp)
alter vfp dc = $&fp1
op
let r1 = 10m/abs(i(vfp) - held[0])
echo "r1_ohm = $&r1"
alter vfp dc = $&fp0

* Ct between each input and its F, both sides
ac lin 1 1k 1k
let cta[0] = (abs(imag(i(vfp))) + abs(imag(i(vfn))))/(2*w)
echo "ct_a_f = $&cta"
alter vsela dc = 0
alter vselb dc = $&vs
ac lin 1 1k 1k
let ctb = (abs(imag(i(vfp))) + abs(imag(i(vfn))))/(2*w) - cta
echo "ct_b_f = $&ctb"
alter vsela dc = $&vs
alter vselb dc = 0

* R_p from the input conductance at 1 uHz, gmin cut twice to show it no
* longer counts; the leakage itself is far below the default gmin. At -40 C
* the pfets conduct some 2e-15 S, and a current step between two operating
* points scattered over a decade with the step, while the small-signal
* conductance needs no difference. The current tolerance and the relative
* tolerance are cut with gmin.
option gminfactor=2 abstol=1e-24 reltol=1e-6
alter vinp dc = $&inp0
alter vinn dc = $&inn0
foreach g 1e-21 1e-22
  option gmin=$g
  op
  ac lin 1 1u 1u
  let conductance = abs(real(i(vinp))) + abs(real(i(vinn)))
  let rp = 2/conductance
  echo "rp_ohm_gmin$g = $&rp"
end
.endc
.end
