*------------------------------------------------------------------------------
* bielec_inbias.spice
* Input common-mode bias by leakage pfets
*------------------------------------------------------------------------------
.subckt bielec_inbias INP INN FP FN

* anti-parallel diode-connected pfets, n-well on F
* hvt, W*L 8 um2 each for threshold matching; 38 GOhm a pair at fast_hot
XLAP FP  FP  INP FP sky130_fd_pr__pfet_01v8_hvt W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLBP INP INP FP  FP sky130_fd_pr__pfet_01v8_hvt W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLAN FN  FN  INN FN sky130_fd_pr__pfet_01v8_hvt W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLBN INN INN FN  FN sky130_fd_pr__pfet_01v8_hvt W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bielec_inbias
