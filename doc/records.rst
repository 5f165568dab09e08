==============
bielec records
==============

1. Description
==============

The real-number model of bielec follows the equations of the design. The microphone current is
integrated on Ct and drained by the leakage pfets (R_P per side), R1 and G_F turn the charge into
Mo1's current, Mo2 copies it with the ratio COPY, and the class-A output clips at I_CLIP before the
finite loop gain and the load's share are applied. A white generator referred to v_m adds the input
noise. The long records below run this model far beyond what a transistor transient can reach, and
one further record (section 6) takes THD against level from the transistors for the datasheet's
curve.

Every model parameter is taken, per corner, from the model bench, which sizes the model from block
simulations with the core extracted from its layout and the other blocks from their schematics. No
parameter is typed in. The microphone (CM, 5 pF) and the load (R_LOAD, 10 kOhm) keep the model's own
defaults, which are the specification's values. The records run the testbench model_drive with
the model under Verilator 5 (``--binary --timing``). Icarus Verilog gives the same samples bit for bit
and can be chosen instead.

2. Runs
=======

The records are make targets outside CI. Each target is listed below with its command and the wall
time of its last run.

.. list-table::
   :header-rows: 1
   :widths: 20 56 24

   * - Target
     - Command
     - Wall time
   * - records-params
     - ``signoff sim signoff/bielec.toml model --corner CORNER --samples 0 -j 1 --out build/records/CORNER``
       for tt, slow_cold and fast_hot
     - 48 s for the three, run together with ``make -j3``
   * - records-level
     - ``python3 scripts/records.py level``
     - 38 s
   * - records-noise
     - ``python3 scripts/records.py noise``
     - 11 s
   * - records-highpass
     - ``python3 scripts/records.py highpass``
     - 87 s
   * - records-thd
     - ``signoff sim signoff/bielec.toml thd --corner tt --samples 0 -j 2 --at level=0.1,0.3,1,2 --out build/records/thd``,
       then ``python3 scripts/records.py thd``
     - 1 min 48 s, of which the script took 1 s

The script builds the testbench once for each parameter set and STEP, reads each corner's
parameters from build/records/CORNER/spec/model/CORNER/model_params.txt, and writes every figure
to build/records/records.csv with the run it came from. It exits non-zero with the reason when a
parameter file, a value or a run is missing, or when a run does not finish, and the failed record's
figures are then removed from the table.

The model parameters used by every record are listed below, as the model bench wrote them.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Parameter
     - tt
     - slow_cold
     - fast_hot
     - Unit
   * - R1
     - 19.147
     - 21.069
     - 17.052
     - kOhm
   * - CT_A
     - 4.0555
     - 4.5502
     - 3.5900
     - pF
   * - CT_B
     - 4.0067
     - 4.4934
     - 3.5453
     - pF
   * - R_P
     - 3.122e12
     - 8.869e16
     - 7.991e9
     - Ohm
   * - COPY
     - 1.00058
     - 0.99975
     - 1.00199
     -
   * - G_F
     - 0.881
     - 0.993
     - 0.897
     - uS
   * - G_OUT
     - 0.847
     - 0.965
     - 0.820
     - uS
   * - I_CLIP
     - 10.086
     - 10.056
     - 10.117
     - uA
   * - I_OS
     - -1.4
     - -3.6
     - -0.5
     - pA
   * - LOOP_DC
     - 309.9
     - 410.3
     - 214.0
     -
   * - LOOP_POLE
     - 2050
     - 1982
     - 2334
     - Hz
   * - VN_DENSITY
     - 59.43
     - 64.65
     - 56.57
     - nV/rtHz
   * - Bench vn_uv, 100 Hz to 10 kHz
     - 5.914
     - 6.432
     - 5.629
     - uV rms
   * - Bench err_pct, model against transistors at 1 kHz
     - -0.033
     - -0.033
     - -0.027
     - %

Every tone starts with the charge on Ct already in its steady state. The model integrates by
backward Euler with a leak a = STEP / (R_P Ct), and a sine that starts from zero charge at the phase
arg((1 + a) exp(j w STEP) - 1) is on its periodic solution from its first sample. This phase tends to
atan(w R_P Ct). No settling time is therefore needed, even at slow_cold where R_P Ct is 9.3 days
in range B. Each record is checked by comparing the fundamental of its first and last periods,
which never differed by more than 1.3e-14 (limit 1e-4). The release window of the bias stand-in is
cut to 0.2 ms, and the testbench fails a run if any sample from the tone's start finds RDY low, SOFT
high or the switches away from the selected range. The figures are analysed with numpy by DFT over
whole periods, with harmonics 2 to 9 for THD.

3. Linearity against level
==========================

The model was driven at 1 kHz from 1 mV to three times full scale in both ranges at every corner
(31 levels on a log scale, plus full scale and nine levels just above the clip, 10 periods at STEP
1 us, noise term off). The clip level in the table is the v_m at which COPY times Mo1's signal
current reaches I_CLIP, from the parameters alone. The figures below are model figures.

.. list-table::
   :header-rows: 1
   :widths: 16 8 14 14 14 12 11 11

   * - Corner
     - Range
     - Transfer at 1 mV (mA/V)
     - Clip level (mV peak)
     - THD of 1% at (mV peak)
     - THD at full scale (%)
     - Transfer at 3 x FS (dB)
     - THD at 3 x FS (%)
   * - tt
     - A
     - 0.128978
     - 77.62
     - 80.05
     - 4.3e-14
     - -4.04
     - 22.4
   * - tt
     - B
     - 0.064879
     - 154.31
     - 159.14
     - 4.1e-14
     - -4.09
     - 22.6
   * - slow_cold
     - A
     - 0.104616
     - 95.43
     - 98.41
     - 3.7e-14
     - -2.48
     - 16.7
   * - slow_cold
     - B
     - 0.052637
     - 189.66
     - 195.60
     - 4.2e-14
     - -2.53
     - 16.9
   * - fast_hot
     - A
     - 0.163491
     - 61.34
     - 63.27
     - 3.9e-14
     - -5.92
     - 27.6
   * - fast_hot
     - B
     - 0.082259
     - 121.92
     - 125.74
     - 3.7e-14
     - -5.97
     - 27.7

Below the clip the transfer is flat to 6 digits and the THD stays at the numerical floor, below
1e-13 %, because the model holds no other nonlinearity. The bend lies exactly at the clip level. At
1.03 times the clip level the THD is 0.96 % at every corner and in both ranges, which is the figure
of an ideal hard clip of a sine, so the 1 % points sit 3.1 % above the clip. The clip lies at 1.54 to
1.55 times full scale at tt, 1.90 to 1.91 at slow_cold and 1.22 to 1.23 at fast_hot.

The plot of transfer and THD against level is written to build/records/img/records_level.png by
``make records-level``.

4. Output spectrum and noise
============================

The model was run in range A at tt with a full-scale tone (50 mV peak at 1 kHz) and the noise term
at the bench's VN_DENSITY, SEED 1, STEP 1 us. The record holds 1,000,000 samples (1 s, 1 Hz bins)
from 1 ms after the tone's start. Offset, slope and the tone were fitted together and removed, and
the rest was referred to v_m through the model's equations and integrated over 100 Hz to 10 kHz,
leaving out the tone's own bin. The figures below are model figures.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Figure
     - Value
     - Unit
   * - Transfer at 1 kHz from the record (equations give 0.128978)
     - 0.128978
     - mA/V
   * - Noise over 100 Hz to 10 kHz, referred to the microphone
     - 5.898
     - uV rms
   * - Bench vn_uv (and VN_DENSITY times the root of the bandwidth)
     - 5.914
     - uV rms
   * - Record over bench
     - 0.9974
     -
   * - Noise in the load over 100 Hz to 10 kHz
     - 0.761
     - nA rms
   * - SNR at full scale, 100 Hz to 10 kHz
     - 75.55
     - dB
   * - Largest bin of harmonics 2 to 9
     - -113.0
     - dBc

The record meets the bench's figure within 0.26 %. The scatter expected from 9900 bins is about
0.5 % rms. The harmonic bins hold noise only (one bin of noise is near -115.5 dBc).

.. image:: img/records_spectrum.png

5. High-pass response
=====================

The model's transfer was taken at 1, 2, 5, 10, 20, 50, 100, 200, 500 Hz and 1 kHz in both ranges at
every corner (a fifth of full scale, 4 periods after one period from the tone's start, noise term
off). STEP is chosen per frequency as the largest of 1 ms, 100 us, 10 us and 1 us that gives at least
1000 samples a period and 1000 samples per R_P Ct_A, so fast_hot runs at 10 us up to 100 Hz and the
longest run holds 500,000 steps. The table compares the record with the model's own corner
1/(2 pi R_P Ct), with Ct of CT_A in range A and CT_A + CT_B in range B. The corner is read back from
the phase lead at 1 Hz, f tan(phase), and where the droop exceeds 1 dB from the magnitude at 1 Hz
against 1 kHz. The figures are model figures.

.. list-table::
   :header-rows: 1
   :widths: 14 8 14 14 14 13 12 11

   * - Corner
     - Range
     - 1/(2 pi R_P Ct) (Hz)
     - From phase at 1 Hz (Hz)
     - From magnitude at 1 Hz (Hz)
     - 1 Hz re 1 kHz (dB)
     - Largest error (dB)
     - Largest error (deg)
   * - tt
     - A
     - 0.012570
     - 0.012570
     -
     - -0.0010
     - 0.0003
     - 0.083
   * - tt
     - B
     - 0.006323
     - 0.006324
     -
     - -0.0004
     - 0.0002
     - 0.083
   * - slow_cold
     - A
     - 3.944e-7
     - 6.924e-7
     -
     - 0.0000
     - 0.0000
     - 0.068
   * - slow_cold
     - B
     - 1.984e-7
     - 7.908e-7
     -
     - 0.0000
     - 0.0000
     - 0.068
   * - fast_hot
     - A
     - 5.5479
     - 5.5470
     - 5.5478
     - -15.02
     - 0.0015
     - 0.098
   * - fast_hot
     - B
     - 2.7913
     - 2.7911
     - 2.7913
     - -9.44
     - 0.0008
     - 0.098

The errors are taken against the model's equations in continuous time at every frequency. The
magnitude follows them within 0.002 dB. The phase error, largest at 1 kHz, is the closed loop's lag
of f / (LOOP_POLE (1 + LOOP_DC)), which the model's update leaves out once STEP exceeds the loop's
time constant (0.25 us at tt). At slow_cold the record's phase at 1 Hz leads the equations' by the
same lag, 1.2e-6 rad. The corner at slow_cold is so low that its lead at 1 Hz is smaller than the
lead of the microphone's own current in the equations, w Ct / (2/R1 + G_F), which is 3.0e-7 rad in
range A and 5.9e-7 rad in range B at 1 Hz. The phase-derived corner at slow_cold is therefore 1.76
times (range A) and 3.99 times (range B) 1/(2 pi R_P Ct), and it does not measure R_P there. Inside
1 Hz to 1 kHz only fast_hot shows its corner, and tt and slow_cold are flat there to 0.001 dB.

Note that the model's corner is not the high-pass corner of the datasheet's transistor bench ac
(0.327 Hz at tt, 0.280 Hz at slow_cold and 5.90 Hz at fast_hot in range A, bielec datasheet, section
4). The two differ by 6 % at fast_hot, where R_P is 8 GOhm, and by a factor of 26 at tt and about
700,000 at slow_cold. The model bench takes R_P as the inverse of the input conductance at 1 uHz at
the held operating point, with gmin cut to 1e-22 S, while bench ac runs with gmin of 1e-12 S. A
conductance of about 8e-12 S across Ct would give both transistor figures at tt and slow_cold. This
was not run further here. At slow_cold the held levels put F at INP, so R_P there is set by the
leakage pfets' conductance at zero bias. It is about 260 times the figure that bench leak reads once
its settle has moved F above INP (bielec design failures, section 56), and the record's corner at
slow_cold therefore lies far below that of the settled circuit.

The plot of the response is written to build/records/img/records_highpass.png by
``make records-highpass``.

6. THD against level on the transistors
=======================================

The thd bench drives 1 kHz at 0.1, 0.3, 1 and 2 times full scale (parameter level of bench thd,
default 1) in both ranges at tt, judged over 1 to 3 ms. The run folders are
build/records/thd/spec/thd/tt_level_LEVEL_rng_RNG, and ``signoff sim`` judged the rows "on the
schematic". The core in these runs is its netlist extracted by Magic, the control logic is its
synthesised netlist and the other blocks are their schematics, so the figures are schematic with the
extracted core. The model's THD at the same levels (section 3, tt) is given for comparison.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Level re full scale
     - THD range A (%)
     - THD range B (%)
     - Least V_DS of Mo1 and Mo2, A (mV)
     - Least V_DS, B (mV)
     - Model THD, A (%)
     - Model THD, B (%)
   * - 0.1
     - 6.7e-5
     - 6.3e-5
     - 427.0
     - 427.0
     - 4.1e-14
     - 4.1e-14
   * - 0.3
     - 5.1e-4
     - 2.6e-4
     - 414.7
     - 414.6
     - 3.9e-14
     - 4.5e-14
   * - 1
     - 0.0100
     - 0.0054
     - 371.7
     - 371.3
     - 4.3e-14
     - 4.1e-14
   * - 2
     - 9.67
     - 9.92
     - 327.0
     - 323.1
     - 10.09
     - 10.32

At level 1 the run reproduces the datasheet's tt figure (0.0100 %, 371.7 mV), so the default of the
new parameter leaves CI's run unchanged. At level 2 both ranges are clipped and the stretch row
thd_stretch (at most 1 %) is missed there, as expected beyond full scale. The transistors' THD at 2
times full scale lies 3.8 % (range B) and 4.2 % (range A) below that of the model's hard clip. The
four levels place no point between 1 and 2 times full scale, so the curve does not show where the
transistors bend. At 0.1 times full scale the THD of 6e-5 to 7e-5 % may be set by the transient's
accuracy rather than by the circuit.

.. image:: img/thd_level.png

7. Not run and open items
=========================

The records are model figures except section 6. The noise spectrum (section 4) was run at tt in range
A only, with one seed. The level and high-pass records ran with the noise term off. The model's
high-pass corner at tt and slow_cold differs from the transistor bench ac by a large factor (section
5). Bench ac runs with ngspice's default gmin, so its figures there are upper bounds (bielec design
review table, N4). At slow_cold the model's R_P is the leakage pfets' figure at zero bias, and no
record was run with R_P taken at the settled operating point. THD on the transistors was run at tt
only and at four levels, so the clip region between 1 and 2 times full scale was not resolved. No
record was run at the crossing corners.
