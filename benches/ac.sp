bielec ac: transfer in both ranges, high-pass corner, F to INP
*------------------------------------------------------------------------------
* ac.sp
* Transfer in both ranges, high-pass corner, F to INP offset
*------------------------------------------------------------------------------
.param rng=0
.include $ROOT/spice/bielec.spice
.include $ROOT/benches/harness.spice

* EN high and RANGE from kit inverters
Ven en_n 0 0
Xen en_n 0 0 vdd vdd en sky130_fd_sc_hd__inv_1
Vrg rg_n 0 {(1-rng)*vdd}
Xrg rg_n 0 0 vdd vdd range sky130_fd_sc_hd__inv_1

* microphone, 5 pF in series with v_m
Cm inp m 5p
Vm m inn dc 0 ac 1

Xdut inp inn outp outn ibias en range vdd 0 bielec

.control
set num_threads=1
let fstart = 0.01
let vf = vector(2)
let gk = vector(2)
let fh = vector(2)

* range A, then range B on the same sample
foreach r 0 1
  alterparam rng=$r
  reset
  op
  let vf[$r] = 1000*max(abs(v(xdut.fp)-v(inp)), abs(v(xdut.fn)-v(inn)))
  ac dec 20 0.01 100k
  let gm = 1000*mag(i(vload))
  set wr_singlescale
  set wr_vecnames
  set acfile = "ac_rng{$r}.dat"
  wrdata $acfile gm
  meas ac gm1k find gm at=1k
  let gk[$r] = gm1k
  let gmref = gm1k/sqrt(2)
  * a corner below the sweep is printed as the sweep's start, an upper bound
  if gm[0] > gmref
    let fh[$r] = fstart
    echo "note: range $r high-pass corner below $&fstart Hz, printed as an upper bound"
  else
    meas ac fcut when gm=gmref cross=1
    let fh[$r] = fcut
  end
end

let gm_a = gk[0]
let gm_b = gk[1]
let ratio = gk[1]/gk[0]
let fhp_a = fh[0]
let fhp_b = fh[1]
let vfi = max(vf[0], vf[1])
echo "gm_a_ma_v = $&gm_a"
echo "gm_b_ma_v = $&gm_b"
echo "ratio_ba = $&ratio"
echo "fhp_a_hz = $&fhp_a"
echo "fhp_b_hz = $&fhp_b"
echo "vfi_mv = $&vfi"
.endc
.end
