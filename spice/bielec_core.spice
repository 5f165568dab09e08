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
* 25 strips in series, 0.51 um between heads, about 19.1 kOhm at tt. The
* kit's head resistance has no temperature coefficient and a narrower corner
* than the body, and makes half of R1 here, which halves R1's drift. At
* 0.69 um the body also follows the poly width of the transistor corner.
.param r1_body=0.51
XR1_1 FP R1_1 VSS sky130_fd_pr__res_high_po W=0.69 L={r1_body}
XR1_2 R1_1 R1_2 VSS sky130_fd_pr__res_high_po W=0.69 L={r1_body}
XR1_3 R1_2 R1_3 VSS sky130_fd_pr__res_high_po W=0.69 L={r1_body}
XR1_4 R1_3 R1_4 VSS sky130_fd_pr__res_high_po W=0.69 L={r1_body}
XR1_5 R1_4 R1_5 VSS sky130_fd_pr__res_high_po W=0.69 L={r1_body}
XR1_6 R1_5 R1_6 VSS sky130_fd_pr__res_high_po W=0.69 L={r1_body}
XR1_7 R1_6 R1_7 VSS sky130_fd_pr__res_high_po W=0.69 L={r1_body}
XR1_8 R1_7 R1_8 VSS sky130_fd_pr__res_high_po W=0.69 L={r1_body}
XR1_9 R1_8 R1_9 VSS sky130_fd_pr__res_high_po W=0.69 L={r1_body}
XR1_10 R1_9 R1_10 VSS sky130_fd_pr__res_high_po W=0.69 L={r1_body}
XR1_11 R1_10 R1_11 VSS sky130_fd_pr__res_high_po W=0.69 L={r1_body}
XR1_12 R1_11 R1_12 VSS sky130_fd_pr__res_high_po W=0.69 L={r1_body}
XR1_13 R1_12 R1_13 VSS sky130_fd_pr__res_high_po W=0.69 L={r1_body}
XR1_14 R1_13 R1_14 VSS sky130_fd_pr__res_high_po W=0.69 L={r1_body}
XR1_15 R1_14 R1_15 VSS sky130_fd_pr__res_high_po W=0.69 L={r1_body}
XR1_16 R1_15 R1_16 VSS sky130_fd_pr__res_high_po W=0.69 L={r1_body}
XR1_17 R1_16 R1_17 VSS sky130_fd_pr__res_high_po W=0.69 L={r1_body}
XR1_18 R1_17 R1_18 VSS sky130_fd_pr__res_high_po W=0.69 L={r1_body}
XR1_19 R1_18 R1_19 VSS sky130_fd_pr__res_high_po W=0.69 L={r1_body}
XR1_20 R1_19 R1_20 VSS sky130_fd_pr__res_high_po W=0.69 L={r1_body}
XR1_21 R1_20 R1_21 VSS sky130_fd_pr__res_high_po W=0.69 L={r1_body}
XR1_22 R1_21 R1_22 VSS sky130_fd_pr__res_high_po W=0.69 L={r1_body}
XR1_23 R1_22 R1_23 VSS sky130_fd_pr__res_high_po W=0.69 L={r1_body}
XR1_24 R1_23 R1_24 VSS sky130_fd_pr__res_high_po W=0.69 L={r1_body}
XR1_25 R1_24 FN VSS sky130_fd_pr__res_high_po W=0.69 L={r1_body}

* Ct_A, range A, top plates on INP
* 2 pF units, two a side, one common-centroid array with Ct_B; large units
* keep the edge term of the MIM corner small
XCAP1 INP FP sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47
XCAP2 INP FP sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47
XCAN1 INN FN sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47
XCAN2 INN FN sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47

* Ct_B, plate X switched to F (range B) or INP (range A)
XCBP1 INP XP sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47
XCBP2 INP XP sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47
XCBN1 INN XN sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47
XCBN2 INN XN sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47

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
