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
* 19.3 kOhm at tt, centred from the corner runs; wide for matching
XR1 FP FN VSS sky130_fd_pr__res_high_po W=1.41 L=82.7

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
* Each sits in an isolated p-well tied to its own F, so every junction on
* INP or X returns to F and none draws current through the input bias.
* Small, to keep under 20 fF a side; R_on of a few kOhm is far above the loop.
XSAP XP SELA INP FP sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSBP XP SELB FP  FP sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSAN XN SELA INN FN sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSBN XN SELB FN  FN sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* isolated p-well to deep n-well, one per side
XDWP FP VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=40p perim=26u
XDWN FN VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=40p perim=26u

* est. wire load
CWIP INP VSS 10f
CWIN INN VSS 10f
CWFP FP VSS 15f
CWFN FN VSS 15f
CWDP D1P VSS 5f
CWDN D1N VSS 5f
.ends bielec_core
