bielec core: range ratio of the core alone at 1 kHz
*------------------------------------------------------------------------------
* core.sp
* INP to FP admittance in range A over that in range B
*------------------------------------------------------------------------------
.param rng=0 vb=0.42
.include $ROOT/spice/bielec_core.spice

* supply through 1 Ohm
Vsup vsup 0 dc {vdd}
Rsup vsup vdd 1

* SELA and SELB from kit inverters; rng=0 is range A
Vsa sa_n 0 {rng*vdd}
Xsa sa_n 0 0 vdd vdd sela sky130_fd_sc_hd__inv_1
Vsb sb_n 0 {(1-rng)*vdd}
Xsb sb_n 0 0 vdd vdd selb sky130_fd_sc_hd__inv_1

* inputs at F's level through 1 kOhm; only INP carries the test signal
Vip sip 0 dc {vb} ac 1
Rip sip inp 1k
Vin sin 0 dc {vb}
Rin sin inn 1k

* F held at the same level; Vfp reads the current into FP
Vfp fp 0 dc {vb}
Vfn fn 0 dc {vb}

* D1 loads: the mirror input diodes of stage 2
XDP d1p d1p vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDN d1n d1n vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

Xdut inp inn d1p d1n fp fn xp xn sela selb vdd 0 bielec_core

.control
set num_threads=1
let y = vector(2)
let good = 1

* range A, then range B
foreach r 0 1
  alterparam rng=$r
  reset
  op
  let on = (1-$r)*v(sela) + $r*v(selb)
  let off = $r*v(sela) + (1-$r)*v(selb)
  if on < 0.9*v(vdd) or off > 0.1*v(vdd)
    echo "error: range $r switches not set (on $&on V, off $&off V)"
    let good = 0
  end
  ac lin 1 1k 1k
  let yin = mag(i(vfp))/mag(v(inp))
  let y[$r] = yin
end

let ct_a = 1e12*y[0]/(2*pi*1k)
let ct_b = 1e12*y[1]/(2*pi*1k)
if good = 1 and ct_a > 0.1 and ct_b > 0.1
  let ratio = y[0]/y[1]
  echo "ratio_ba = $&ratio"
  echo "ct_a_pf = $&ct_a"
  echo "ct_ab_pf = $&ct_b"
else
  echo "error: no admittance measured (range A $&ct_a pF, range B $&ct_b pF)"
end
.endc
.end
