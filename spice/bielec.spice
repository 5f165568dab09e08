*------------------------------------------------------------------------------
* bielec.spice
* Top level: balanced charge-to-current preamplifier
*------------------------------------------------------------------------------
.subckt bielec INP INN OUTP OUTN IBIAS EN RANGE VDD VSS

* control and bias
xctrl   EN RANGE RDY ACK BEN SELA SELB REQ VDD VSS bielec_ctrl
xbias   IBIAS BEN REQ PB NB VREF RDY ACK SOFT VDD VSS bielec_bias

* signal path
xcore   INP INN D1P D1N FP FN XP XN SELA SELB VDD VSS bielec_core
xinbias INP INN FP FN XP XN PB SOFT VDD VSS bielec_inbias
xstage2 D1P D1N GP GN PB NB VDD VSS bielec_stage2
xout    GP GN FP FN OUTP OUTN PB VCMFB VDD VSS bielec_out

* output common mode
xcmfb   OUTP OUTN VREF PB VCMFB VDD VSS bielec_cmfb
.ends bielec
