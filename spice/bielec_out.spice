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
XFP FP PB VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XFN FN PB VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=8 ad=2.9 as=2.9 pd=20.58 ps=20.58

* I_C, a fixed 8 uA on PB and a 2 uA trim steered by VCMFB
* The trim is short so that the VCMFB pole sits far above the output CM
* loop's unity gain. It matches the diode in bielec_cmfb.
XC0P OUTP PB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XC0N OUTN PB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCSP OUTP VCMFB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCSN OUTN VCMFB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Miller compensation with nulling resistor, G to F
* Cc sized on the input CM loop in range B; Rz about 1.5/gm_o
XRZP GP ZP VSS sky130_fd_pr__res_high_po W=1.41 L=50
XRZN GN ZN VSS sky130_fd_pr__res_high_po W=1.41 L=50
XCCP ZP FP sky130_fd_pr__cap_mim_m3_1 W=60 L=60
XCCN ZN FN sky130_fd_pr__cap_mim_m3_1 W=60 L=60

* est. wire load
CWOP OUTP VSS 10f
CWON OUTN VSS 10f
.ends bielec_out
