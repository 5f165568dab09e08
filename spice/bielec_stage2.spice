*------------------------------------------------------------------------------
* bielec_stage2.spice
* Stage-1 loads and inverting mirror second stage
*------------------------------------------------------------------------------
.subckt bielec_stage2 D1P D1N GP GN PB NB VDD VSS

* stage-1 sources on PB
* 7 uA, long for low flicker and high output resistance
* Their V_SD is the mirror diode's V_SG, only 0.43 V at fast_hot, so they are
* wide for a V_DSAT of 0.27 V there.
XSP D1P PB VDD VDD sky130_fd_pr__pfet_01v8 W=21 L=8 ad=6.09 as=6.09 pd=42.58 ps=42.58
XSN D1N PB VDD VDD sky130_fd_pr__pfet_01v8 W=21 L=8 ad=6.09 as=6.09 pd=42.58 ps=42.58

* mirror input diodes
* 2 uA; short and wide so the D1 pole stays far above the loop
XDP D1P D1P VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDN D1N D1N VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* mirror outputs into G
XMP GP D1P VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN GN D1N VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* G sinks on NB
* 2 uA; the loop sets the mirror current equal to this.
* 64 um2 because its flicker noise goes straight to G.
XKP GP NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XKN GN NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=16 ad=1.16 as=1.16 pd=8.58 ps=8.58

* NB decoupling
* In the clip, G of the cut-off side falls to VSS, its sink enters triode and
* its gate-drain capacitance couples G into NB, which moves the other side's
* sink. That loop rang at 200 kHz on entry into the clip at slow_cold.
XCNB NB VSS sky130_fd_pr__cap_mim_m3_1 W=70 L=70

* est. wire load
CWGP GP VSS 5f
CWGN GN VSS 5f
.ends bielec_stage2
