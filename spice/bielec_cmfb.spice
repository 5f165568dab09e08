*------------------------------------------------------------------------------
* bielec_cmfb.spice
* Output common-mode feedback steering the I_C trim
*------------------------------------------------------------------------------
.subckt bielec_cmfb OUTP OUTN VREF PB VCMFB VDD VSS

* tails on PB, 2.2 uA each
XTP TP PB VDD VDD sky130_fd_pr__pfet_01v8 W=6.4 L=8 ad=1.856 as=1.856 pd=13.38 ps=13.38
XTN TN PB VDD VDD sky130_fd_pr__pfet_01v8 W=6.4 L=8 ad=1.856 as=1.856 pd=13.38 ps=13.38

* sense pairs, OUTP and OUTN each against VREF
* Gate sensing loads the output by nothing. Weak inversion, and each pair in
* an n-well of its own on its tail, keep the sources low enough for the tails
* at slow_cold.
XSP SA OUTP TP TP sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRP SB VREF TP TP sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSN SA OUTN TN TN sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRN SB VREF TN TN sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pair loads, short for a fast mirror pole
XLA SA SA VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLB SB SB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* 1:1 copy into the VCMFB diode
* A rise of the output CM takes current from SA, so VCMFB rises and the trim falls.
XMC VCMFB SA VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* same as each trim source, 1:1
XPD VCMFB VCMFB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* est. wire load
CWV VCMFB VSS 10f
.ends bielec_cmfb
