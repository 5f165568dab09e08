*------------------------------------------------------------------------------
* bielec_inbias.spice
* Leakage pfets and release channels on both inputs
*------------------------------------------------------------------------------
.subckt bielec_inbias INP INN FP FN XP XN PB SOFT VDD VSS

* The anti-parallel diode-connected pfets carry only leakage and set the input
* DC through F. W=5 L=1.6 gives R_p of about 8 GOhm a side at fast_hot with
* the other junctions on INP, close to the least that the noise budget allows.

* The release channels are long nfets in an isolated p-well on F. SOFT is their
* gate: about a replica's V_GS above F during a window, at VSS outside it, where
* they are off by more than 0.4 V and leak far less than the pfets.

* ------------------------------------------------------------------- side P --

* leakage pfets, n-well on F
XLPF     FP         FP         INP        FP   sky130_fd_pr__pfet_01v8  W=5    L=1.6  ad=1.45    as=1.45    pd=10.58   ps=10.58  
XLPR     INP        INP        FP         FP   sky130_fd_pr__pfet_01v8  W=5    L=1.6  ad=1.45    as=1.45    pd=10.58   ps=10.58  

* release channels, INP to F and INP to X, equal so both ranges drain alike
XRPF     INP        SOFT       FP         FP   sky130_fd_pr__nfet_01v8  W=0.42 L=16   ad=0.1218  as=0.1218  pd=1.42    ps=1.42   
XRPX     INP        SOFT       XP         FP   sky130_fd_pr__nfet_01v8  W=0.42 L=16   ad=0.1218  as=0.1218  pd=1.42    ps=1.42   

* wells on F: p-well to deep n-well, and n-well to substrate as the kit's
* substrate to deep n-well junction
XDWP     FP         VDD        sky130_fd_pr__model__parasitic__diode_pw2dn area=40p perim=26u
XDNP     VSS        FP         sky130_fd_pr__model__parasitic__diode_ps2dn area=60p perim=32u

* ------------------------------------------------------------------- side N --

* leakage pfets, n-well on F
XLNF     FN         FN         INN        FN   sky130_fd_pr__pfet_01v8  W=5    L=1.6  ad=1.45    as=1.45    pd=10.58   ps=10.58  
XLNR     INN        INN        FN         FN   sky130_fd_pr__pfet_01v8  W=5    L=1.6  ad=1.45    as=1.45    pd=10.58   ps=10.58  

* release channels, INN to F and INN to X
XRNF     INN        SOFT       FN         FN   sky130_fd_pr__nfet_01v8  W=0.42 L=16   ad=0.1218  as=0.1218  pd=1.42    ps=1.42   
XRNX     INN        SOFT       XN         FN   sky130_fd_pr__nfet_01v8  W=0.42 L=16   ad=0.1218  as=0.1218  pd=1.42    ps=1.42   

* wells on F: p-well to deep n-well, and n-well to substrate as the kit's
* substrate to deep n-well junction
XDWN     FN         VDD        sky130_fd_pr__model__parasitic__diode_pw2dn area=40p perim=26u
XDNN     VSS        FN         sky130_fd_pr__model__parasitic__diode_ps2dn area=60p perim=32u

* est. wire load
CWSP SOFT VSS 5f
.ends bielec_inbias
