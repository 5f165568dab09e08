*------------------------------------------------------------------------------
* harness.spice
* Supply, reference current and next-stage load
*------------------------------------------------------------------------------

* supply through 1 Ohm; ripple and ramp are set by the benches that need them
.param ripple=0 ramp=0
Vsup vsup 0 dc {vdd} ac {ripple} pwl(0 {vdd*(1-ramp)} 10u {vdd})
Rsup vsup vdd 1

* reference current through its source impedance
Iref 0 ibias 1u
Rref ibias 0 100meg noisy=0
Cref ibias 0 1p

* next stage, noiseless; Vload reads i_od, positive from OUTN to OUTP
Rl outn nl 10k noisy=0
Vload nl outp 0
Clp outp 0 0.5p
Cln outn 0 0.5p

* first guesses of the input, F and X levels; a bench whose plain operating point
* fails sets them from one at a higher gmin and solves again
.param g_inp=0.4 g_inn=0.4
.nodeset v(inp)={g_inp} v(inn)={g_inn} v(xdut.fp)={g_inp} v(xdut.fn)={g_inn}
+ v(xdut.xp)={g_inp} v(xdut.xn)={g_inn}
