rc_func known-answer transient
* -----------------------------------------------------------------------------
* rc_func.cir: known-answer transient for the transfer fit
* -----------------------------------------------------------------------------
* The tests run this deck in a scratch folder for rc_func.dat. Branch A is
* 7.4 kOhm || 1.1 nF until the switch at 2.05 ms, branch B has half its
* admittance, so gm_a = |1/RA + j w CA| and ratio_ba = 0.5 exactly.

* Source and branches
VM     vm    0     SIN(0 50m 1k)
RA     vm    xa    7.4k
CA     vm    xa    1.1n
SA     xa    sense ga 0 switch
RB     vm    xb    14.8k
CB     vm    xb    0.55n
SB     xb    sense gb 0 switch
VSENSE sense 0     0

* Range change
VGA    ga    0     PWL(0 1 2.05m 1 2.051m 0)
VGB    gb    0     PWL(0 0 2.05m 0 2.051m 1)
.model switch sw vt=0.5 vh=0 ron=1m roff=1e12

.control
set num_threads=1
tran 10u 4.2m
let vm = v(vm)
let iod = i(vsense)
set wr_singlescale
set wr_vecnames
wrdata rc_func.dat vm iod
.endc
.end
