bielec rangeab: range A to B under a tone, and short RANGE pulses
*------------------------------------------------------------------------------
* rangeab.sp
* RANGE from A to B, or a pulse of width from A to B and back
*------------------------------------------------------------------------------
.param width=0 tc=2.25m
.include $ROOT/spice/bielec.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/bias_guess.spice

* EN high; RANGE from a kit inverter, A until tc, then B (width 0) or A again
Ven en_n 0 0
Xen en_n 0 0 vdd vdd en sky130_fd_sc_hd__inv_1
Vrg rg_n 0 pwl(0 {vdd} {tc} {vdd} {tc+1n} 0 {tc+max(width,2n)} 0 {tc+max(width,2n)+1n} {width>0 ? vdd : 0})
Xrg rg_n 0 0 vdd vdd range sky130_fd_sc_hd__inv_1

* microphone: 100 mV for the change to B, 50 mV for the pulses; tc is a peak
Cm inp m 5p
Vm m inn dc 0 sin(0 {width>0 ? 0.05 : 0.1} 1k 0)

Xdut inp inn outp outn ibias en range vdd 0 bielec

* the change time as a node, for the control block
Vtc tc_s 0 {tc}

*------------------------------------------------------------------------------
* Fine segments
*------------------------------------------------------------------------------

* While the gate is high, two 1 fF capacitors driven at 110 kHz in quadrature
* hold the step below 1 us through their truncation error. The segments cover
* the settling from the operating point and the change with its handshake at
* every corner. The window closes at a time that depends on the corner, so the
* gate is also raised while the bias block's end comparator (live) is on its
* way down.
Vfine fine 0 pwl(0 1 20u 1 20.02u 0 {tc-20u} 0 {tc-20u+20n} 1 {tc+1.5m} 1 {tc+1.5m+20n} 0)
Bgate gate 0 V = max(v(fine), max(0, min(1, 12.5*min(0.75 - v(xdut.xbias.live)/{vdd}, v(xdut.xbias.live)/{vdd} - 0.02))))
Bsin  fine_s 0 V = v(gate)*sin(2*pi*110e3*time)
Csin  fine_s 0 1f
Bcos  fine_c 0 V = v(gate)*cos(2*pi*110e3*time)
Ccos  fine_c 0 1f

.control
set num_threads=1

* The inputs are held by leakage alone, so the operating point needs gmin
* stepping with more iterations than the defaults. The transient operating
* point that ngspice falls back to is cut to 10 ns, so a failed operating
* point ends in the cleared state and gives no figure. A longer fallback would
* end with the inputs unsettled, because R_p Ct is seconds or more below 85 C.
option itl1=1000 itl2=1000
optran 1 1 1 1n 10n 0

* The release logic switches within ns in a run of over 100 ms. Steps above
* about 1 us let Newton settle a latch or the timer in the wrong state at those
* edges, so the fine segments hold the step below 1 us there, and 5 us carries
* the tone elsewhere. The latch nodes hold about 1 fC, below the default charge
* tolerance, and Gear leaves no ringing on the logic.
option method=gear chgtol=1e-16 reltol=1e-4

tran 1u 125m 0 5u

* the run starts from the operating point: bias ready, range A, release off
let vs = v(vdd)
let rdy = v(xdut.rdy)
let soft = v(xdut.soft)
let sela = v(xdut.sela)
let selb = v(xdut.selb)
let rdy_v = rdy[0]
let soft_v = soft[0]
let sela_v = sela[0]
let selb_v = selb[0]
let ready = (rdy_v gt 0.9*vs[0])*(sela_v gt 0.9*vs[0])*(selb_v lt 0.1*vs[0])*(soft_v lt 0.1)
echo "rdy_v = $&rdy_v"
echo "soft_v = $&soft_v"
echo "sela_v = $&sela_v"
echo "selb_v = $&selb_v"

let iod = i(vload)
let tcv = v(tc_s)
let change = tcv[0]
let tone = 1000
set wr_singlescale
set wr_vecnames
wrdata mode.dat iod soft
print change tone ready > mode_info.txt
.endc
.end
