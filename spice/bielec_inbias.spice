*------------------------------------------------------------------------------
* bielec_inbias.spice
* Input bias by replica-biased pseudo-resistors
*------------------------------------------------------------------------------
.subckt bielec_inbias INP INN FP FN XP XN PB SOFT VDD VSS

* Each side holds IN to F with a long nfet channel in an isolated p-well on F.
* Its gate comes from a replica diode whose source and well are also on F, so
* both run in weak inversion and R_p follows the replica current, not leakage.
* A pfet version would need its gate about 0.3 V below F, which sits at only
* 0.36 V at fast_hot, so no sink would fit under it.

* The channel conducts exponentially only while IN is below F, so a sustained
* full-scale tone settles F about 25 mV below the mean of IN, equally on both
* sides, within a few R_p*Ct (40 ms). Mo1 keeps more than 0.26 V at fast_hot.

* ------------------------------------------------------------------- side P --

* reference from PB, about 33 nA
* minimum units, twice the ready-delay stack
XMSP1    src_p1     PB         VDD        VDD  sky130_fd_pr__pfet_01v8  W=0.42 L=8    ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMSP2    src_p2     PB         src_p1     VDD  sky130_fd_pr__pfet_01v8  W=0.42 L=8    ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMSP3    src_p3     PB         src_p2     VDD  sky130_fd_pr__pfet_01v8  W=0.42 L=8    ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMSP4    src_p4     PB         src_p3     VDD  sky130_fd_pr__pfet_01v8  W=0.42 L=8    ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMSP5    src_p5     PB         src_p4     VDD  sky130_fd_pr__pfet_01v8  W=0.42 L=8    ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMSP6    src_p6     PB         src_p5     VDD  sky130_fd_pr__pfet_01v8  W=0.42 L=8    ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMSP7    src_p7     PB         src_p6     VDD  sky130_fd_pr__pfet_01v8  W=0.42 L=8    ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMSP8    src_p8     PB         src_p7     VDD  sky130_fd_pr__pfet_01v8  W=0.42 L=8    ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMSP9    src_p9     PB         src_p8     VDD  sky130_fd_pr__pfet_01v8  W=0.42 L=8    ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMSP10   src_p10    PB         src_p9     VDD  sky130_fd_pr__pfet_01v8  W=0.42 L=8    ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMSP11   src_p11    PB         src_p10    VDD  sky130_fd_pr__pfet_01v8  W=0.42 L=8    ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMSP12   src_p12    PB         src_p11    VDD  sky130_fd_pr__pfet_01v8  W=0.42 L=8    ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMSP13   src_p13    PB         src_p12    VDD  sky130_fd_pr__pfet_01v8  W=0.42 L=8    ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMSP14   src_p14    PB         src_p13    VDD  sky130_fd_pr__pfet_01v8  W=0.42 L=8    ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMSP15   src_p15    PB         src_p14    VDD  sky130_fd_pr__pfet_01v8  W=0.42 L=8    ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMSP16   src_p16    PB         src_p15    VDD  sky130_fd_pr__pfet_01v8  W=0.42 L=8    ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMSP17   src_p17    PB         src_p16    VDD  sky130_fd_pr__pfet_01v8  W=0.42 L=8    ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMSP18   src_p18    PB         src_p17    VDD  sky130_fd_pr__pfet_01v8  W=0.42 L=8    ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMSP19   src_p19    PB         src_p18    VDD  sky130_fd_pr__pfet_01v8  W=0.42 L=8    ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMSP20   gate_p     PB         src_p19    VDD  sky130_fd_pr__pfet_01v8  W=0.42 L=8    ad=0.1218  as=0.1218  pd=1.42    ps=1.42

* replica diode, p-well on F
* 0.17 nA/um, dense enough to keep R_p at fast_hot close to tt
XMRP1    gate_p     gate_p     FP         FP   sky130_fd_pr__nfet_01v8  W=100  L=0.5  ad=29      as=29      pd=200.58  ps=200.58
XMRP2    gate_p     gate_p     FP         FP   sky130_fd_pr__nfet_01v8  W=100  L=0.5  ad=29      as=29      pd=200.58  ps=200.58

* pseudo-resistor, p-well on F
* eight units for 10 GOhm at tt; L=16 keeps fast_hot above 6 GOhm
XMCP1    INP        gate_p     chain_p1   FP   sky130_fd_pr__nfet_01v8  W=0.42 L=16   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMCP2    chain_p1   gate_p     chain_p2   FP   sky130_fd_pr__nfet_01v8  W=0.42 L=16   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMCP3    chain_p2   gate_p     chain_p3   FP   sky130_fd_pr__nfet_01v8  W=0.42 L=16   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMCP4    chain_p3   gate_p     chain_p4   FP   sky130_fd_pr__nfet_01v8  W=0.42 L=16   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMCP5    chain_p4   gate_p     chain_p5   FP   sky130_fd_pr__nfet_01v8  W=0.42 L=16   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMCP6    chain_p5   gate_p     chain_p6   FP   sky130_fd_pr__nfet_01v8  W=0.42 L=16   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMCP7    chain_p6   gate_p     chain_p7   FP   sky130_fd_pr__nfet_01v8  W=0.42 L=16   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMCP8    chain_p7   gate_p     FP         FP   sky130_fd_pr__nfet_01v8  W=0.42 L=16   ad=0.1218  as=0.1218  pd=1.42    ps=1.42

* isolated p-well to deep n-well, estimated well
XDWP     FP         VDD        sky130_fd_pr__model__parasitic__diode_pw2dn area=400p perim=80u

* ------------------------------------------------------------------- side N --

* reference from PB, about 33 nA
* minimum units, twice the ready-delay stack
XMSN1    src_n1     PB         VDD        VDD  sky130_fd_pr__pfet_01v8  W=0.42 L=8    ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMSN2    src_n2     PB         src_n1     VDD  sky130_fd_pr__pfet_01v8  W=0.42 L=8    ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMSN3    src_n3     PB         src_n2     VDD  sky130_fd_pr__pfet_01v8  W=0.42 L=8    ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMSN4    src_n4     PB         src_n3     VDD  sky130_fd_pr__pfet_01v8  W=0.42 L=8    ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMSN5    src_n5     PB         src_n4     VDD  sky130_fd_pr__pfet_01v8  W=0.42 L=8    ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMSN6    src_n6     PB         src_n5     VDD  sky130_fd_pr__pfet_01v8  W=0.42 L=8    ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMSN7    src_n7     PB         src_n6     VDD  sky130_fd_pr__pfet_01v8  W=0.42 L=8    ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMSN8    src_n8     PB         src_n7     VDD  sky130_fd_pr__pfet_01v8  W=0.42 L=8    ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMSN9    src_n9     PB         src_n8     VDD  sky130_fd_pr__pfet_01v8  W=0.42 L=8    ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMSN10   src_n10    PB         src_n9     VDD  sky130_fd_pr__pfet_01v8  W=0.42 L=8    ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMSN11   src_n11    PB         src_n10    VDD  sky130_fd_pr__pfet_01v8  W=0.42 L=8    ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMSN12   src_n12    PB         src_n11    VDD  sky130_fd_pr__pfet_01v8  W=0.42 L=8    ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMSN13   src_n13    PB         src_n12    VDD  sky130_fd_pr__pfet_01v8  W=0.42 L=8    ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMSN14   src_n14    PB         src_n13    VDD  sky130_fd_pr__pfet_01v8  W=0.42 L=8    ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMSN15   src_n15    PB         src_n14    VDD  sky130_fd_pr__pfet_01v8  W=0.42 L=8    ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMSN16   src_n16    PB         src_n15    VDD  sky130_fd_pr__pfet_01v8  W=0.42 L=8    ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMSN17   src_n17    PB         src_n16    VDD  sky130_fd_pr__pfet_01v8  W=0.42 L=8    ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMSN18   src_n18    PB         src_n17    VDD  sky130_fd_pr__pfet_01v8  W=0.42 L=8    ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMSN19   src_n19    PB         src_n18    VDD  sky130_fd_pr__pfet_01v8  W=0.42 L=8    ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMSN20   gate_n     PB         src_n19    VDD  sky130_fd_pr__pfet_01v8  W=0.42 L=8    ad=0.1218  as=0.1218  pd=1.42    ps=1.42

* replica diode, p-well on F
* 0.17 nA/um, dense enough to keep R_p at fast_hot close to tt
XMRN1    gate_n     gate_n     FN         FN   sky130_fd_pr__nfet_01v8  W=100  L=0.5  ad=29      as=29      pd=200.58  ps=200.58
XMRN2    gate_n     gate_n     FN         FN   sky130_fd_pr__nfet_01v8  W=100  L=0.5  ad=29      as=29      pd=200.58  ps=200.58

* pseudo-resistor, p-well on F
* eight units for 10 GOhm at tt; L=16 keeps fast_hot above 6 GOhm
XMCN1    INN        gate_n     chain_n1   FN   sky130_fd_pr__nfet_01v8  W=0.42 L=16   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMCN2    chain_n1   gate_n     chain_n2   FN   sky130_fd_pr__nfet_01v8  W=0.42 L=16   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMCN3    chain_n2   gate_n     chain_n3   FN   sky130_fd_pr__nfet_01v8  W=0.42 L=16   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMCN4    chain_n3   gate_n     chain_n4   FN   sky130_fd_pr__nfet_01v8  W=0.42 L=16   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMCN5    chain_n4   gate_n     chain_n5   FN   sky130_fd_pr__nfet_01v8  W=0.42 L=16   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMCN6    chain_n5   gate_n     chain_n6   FN   sky130_fd_pr__nfet_01v8  W=0.42 L=16   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMCN7    chain_n6   gate_n     chain_n7   FN   sky130_fd_pr__nfet_01v8  W=0.42 L=16   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMCN8    chain_n7   gate_n     FN         FN   sky130_fd_pr__nfet_01v8  W=0.42 L=16   ad=0.1218  as=0.1218  pd=1.42    ps=1.42

* isolated p-well to deep n-well, estimated well
XDWN     FN         VDD        sky130_fd_pr__model__parasitic__diode_pw2dn area=400p perim=80u

* est. wire load
CWGP gate_p VSS 2f
* est. wire load
CWGN gate_n VSS 2f
.ends bielec_inbias
