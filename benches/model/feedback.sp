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
let inp1 = 0
let inn0 = 0
let inn1 = 0
let cta = 0

* R1 from a 10 mV step on FP
op
let vs[0] = v(vdd)
let fp0[0] = v(fp)
let fp1[0] = v(fp) + 10m
let inp0[0] = v(inp) + 1m
let inp1[0] = v(inp) + 2m
let inn0[0] = v(inn) + 1m
let inn1[0] = v(inn) + 2m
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

* R_p from steps of 1 mV and 2 mV above each input's level, gmin cut twice
* to show it no longer counts; the leakage itself is far below the default
* gmin. At -40 C the current step is some 1e-17 A, so the current tolerance
* and the relative tolerance are cut with gmin; at the default tolerances
* the figure moved by up to 29% between the two gmin values from noise
* alone. With the input at or below F, Newton failed at gmin 1e-21 S in some
* runs, and ngspice's transient fallback then read the capacitors' charging
* current as R_p.
option gminfactor=2 abstol=1e-24 reltol=1e-6
foreach g 1e-21 1e-22
  option gmin=$g
  alter vinp dc = $&inp0
  alter vinn dc = $&inn0
  op
  let held[1] = i(vinp)
  let held[2] = i(vinn)
  alter vinp dc = $&inp1
  alter vinn dc = $&inn1
  op
  let rp = 2m/(abs(i(vinp) - held[1]) + abs(i(vinn) - held[2]))
  echo "rp_ohm_gmin$g = $&rp"
end
.endc
.end
