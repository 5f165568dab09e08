*------------------------------------------------------------------------------
* bielec_core.spice
* Input pair, feedback network and range switches
*------------------------------------------------------------------------------
.subckt bielec_core INP INN D1P D1N FP FN XP XN SELA SELB VDD VSS

* input pair
* lvt, 9 uA each: V_GS 0.37 V at fast_hot keeps Mo1 saturated
XM1P D1P INP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=100 L=2 ad=29 as=29 pd=200.58 ps=200.58
XM1N D1N INN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=100 L=2 ad=29 as=29 pd=200.58 ps=200.58

* transfer resistor
* two straight segments joined in metal, as drawn; 19.1 kOhm at tt with both
* segments' heads, wide for matching
.param r1_length=80.5
XR1A FP R1M VSS sky130_fd_pr__res_high_po W=1.41 L={r1_length/2}
XR1B R1M FN VSS sky130_fd_pr__res_high_po W=1.41 L={r1_length/2}

* Ct_A, range A, top plates on INP
* 1 pF units, four a side, one common-centroid array with Ct_B
XCAP1 INP FP sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XCAP2 INP FP sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XCAP3 INP FP sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XCAP4 INP FP sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XCAN1 INN FN sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XCAN2 INN FN sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XCAN3 INN FN sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XCAN4 INN FN sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21

* Ct_B, plate X switched to F (range B) or INP (range A)
XCBP1 INP XP sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XCBP2 INP XP sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XCBP3 INP XP sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XCBP4 INP XP sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XCBN1 INN XN sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XCBN2 INN XN sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XCBN3 INN XN sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XCBN4 INN XN sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21

* range switches
* Each side's pair sits in an isolated p-well tied to its own F, so every
* junction on INP or X returns to F and none draws current through the input
* bias. The well's junction to its deep n-well (on VDD) is not a device that
* Magic extracts, so it is left out here as in the layout.
* Small, to keep under 20 fF a side; R_on of a few kOhm is far above the loop.
XSAP XP SELA INP FP sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.45 as=0.45 pd=2.9 ps=2.9
XSBP XP SELB FP  FP sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.45 as=0.45 pd=2.9 ps=2.9
XSAN XN SELA INN FN sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.45 as=0.45 pd=2.9 ps=2.9
XSBN XN SELB FN  FN sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.45 as=0.45 pd=2.9 ps=2.9
.ends bielec_core
