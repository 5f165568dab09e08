rc_noise known-answer noise sweep
* -----------------------------------------------------------------------------
* rc_noise.cir: known-answer .noise sweep of a resistor
* -----------------------------------------------------------------------------
* The tests run this deck in a scratch folder for rc_noise.dat. The input noise is
* the thermal noise of 1 kOhm at 27 C, sqrt(4 k T R) = 4.0714 nV/sqrt(Hz).

VIN    in    0     DC 0 AC 1
R1     in    out   1k
R2     out   0     1G

.control
set num_threads=1
noise v(out) vin dec 20 10 100k
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata rc_noise.dat inoise_spectrum
.endc
.end
