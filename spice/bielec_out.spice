*------------------------------------------------------------------------------
* bielec_out.spice
* Indirect-sensing output stage with compensation
*------------------------------------------------------------------------------
.subckt bielec_out GP GN FP FN OUTP OUTN PB VCMFB VDD VSS

* Mo1, sensing device into F
* lvt, 80 um2 for flicker; identical to Mo2 and interdigitated with it
XO1P FP GP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XO1N FN GN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Mo2, output copy
XO2P OUTP GP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XO2N OUTN GN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* I_F on the fixed line PB
* 10 uA, 80 um2 because its noise reaches the output unreduced
* and drawn at 240 um2 for the low current density of every PB source
XFP FP PB VDD VDD sky130_fd_pr__pfet_01v8 W=30 L=8 ad=8.7 as=8.7 pd=60.58 ps=60.58
XFN FN PB VDD VDD sky130_fd_pr__pfet_01v8 W=30 L=8 ad=8.7 as=8.7 pd=60.58 ps=60.58

* I_C, a fixed 8 uA on PB and a 2 uA trim steered by VCMFB
* The trim is short so that the VCMFB pole sits far above the output CM
* loop's unity gain. It matches the diode in bielec_cmfb.
XC0P OUTP PB VDD VDD sky130_fd_pr__pfet_01v8 W=24 L=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
XC0N OUTN PB VDD VDD sky130_fd_pr__pfet_01v8 W=24 L=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
XCSP OUTP VCMFB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCSN OUTN VCMFB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Miller compensation through a follower, F to G
* A plain Cc from G to F feeds G forward into F. Once Mo1 nears cut-off, 1/gm_o
* outgrows any Rz, that path sets the loop gain above the Miller pole and the
* loop rings at each clip edge. The follower passes F to Cc but nothing back, and
* its 1/gm of about 3 kOhm takes the place of Rz.
* lvt and wide for a low 1/gm; own n-well on its source
XYP VSS FP YP YP sky130_fd_pr__pfet_01v8_lvt W=100 L=0.5 ad=29 as=29 pd=200.58 ps=200.58
XYN VSS FN YN YN sky130_fd_pr__pfet_01v8_lvt W=100 L=0.5 ad=29 as=29 pd=200.58 ps=200.58
* about 17 uA; short, so PB carries little more gate area
XBP YP PB VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XBN YN PB VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
* Cc sized on the input CM loop in range B
XCCP YP GP sky130_fd_pr__cap_mim_m3_1 W=60 L=60
XCCN YN GN sky130_fd_pr__cap_mim_m3_1 W=60 L=60

* est. wire load
CWOP OUTP VSS 10f
CWON OUTN VSS 10f
.ends bielec_out
