bielec toneon: enable under a full-scale tone, offset before and after the release
*------------------------------------------------------------------------------
* toneon.sp
* EN raised under a full-scale tone in range rng
*------------------------------------------------------------------------------
.param rng=0 tone=1k
.include $ROOT/spice/bielec.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/bias_guess.spice

* EN at 0.2 ms from a kit inverter; RANGE from rng
Ven en_n 0 pwl(0 {vdd} 0.2m {vdd} 0.200001m 0)
Xen en_n 0 0 vdd vdd en sky130_fd_sc_hd__inv_1
Vrg rg_n 0 {(1-rng)*vdd}
Xrg rg_n 0 0 vdd vdd range sky130_fd_sc_hd__inv_1

* microphone, full scale of the range throughout
Cm inp m 5p
Vm m inn dc 0 sin(0 {0.05*(1+rng)} {tone} 0)

Xdut inp inn outp outn ibias en range vdd 0 bielec

* the tone frequency as a node, for the control block
Vtone tone_hz 0 {tone}

*------------------------------------------------------------------------------
* Fine segments
*------------------------------------------------------------------------------

* While the gate is high, two 1 fF capacitors driven at 110 kHz in quadrature
* hold the step below 1 us through their truncation error. The first 2 ms
* cover power-up, EN, RDY and the handshake at every corner. The window closes
* at a time that depends on the corner, so the gate is also raised while the
* bias block's end comparator (live) is on its way down.
Vfine fine 0 pwl(0 1 2m 1 2.00004m 0)
Bgate gate 0 V = max(v(fine), max(0, min(1, 12.5*min(0.75 - v(xdut.xbias.live)/{vdd}, v(xdut.xbias.live)/{vdd} - 0.02))))
Bsin  fine_s 0 V = v(gate)*sin(2*pi*110e3*time)
Csin  fine_s 0 1f
Bcos  fine_c 0 V = v(gate)*cos(2*pi*110e3*time)
Ccos  fine_c 0 1f

.control
set num_threads=1

alterparam ramp=1
reset

* The release logic switches within ns in a run of over 100 ms. Steps above
* about 1 us let Newton settle a latch or the timer in the wrong state at those
* edges, so the fine segments hold the step below 1 us there, and 5 us carries
* the tone elsewhere. The latch nodes hold about 1 fC, below the default charge
* tolerance, and Gear leaves no ringing on the logic. The options are set after
* the reset, which drops any set before it.
option method=gear chgtol=1e-16 reltol=1e-4

tran 1u 130m 0 5u

let soft = v(xdut.soft)
let iod = i(vload)
let freq = v(tone_hz)
let change = 0.2m
let tone = freq[0]
set wr_singlescale
set wr_vecnames
wrdata mode.dat iod soft
print change tone > mode_info.txt
.endc
.end
