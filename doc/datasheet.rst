================
bielec datasheet
================

1. Description
==============

bielec is a balanced charge-to-current microphone preamplifier for SKY130, delivered as hard IP for an
always-listening keyword-spotting accelerator. The microphone (5 pF in series with its voltage v_m) sits
between INP and INN, which are the gates of a common-source nfet_01v8_lvt pair. The loop drives F so
that the microphone's short-circuit current flows into Ct, and R1 between FP and FN turns the F
difference into the current that Mo1 carries. Mo2, identical to Mo1 and on the same gate, copies that
current to the output, so the output is sensed indirectly. DC is set by common-mode loops alone: the
input through a replica-biased channel from F to each input, and the output through a CMFB that trims
I_C. There are no coupling capacitors.

The transfer is i_od / v_m = C_m / (Ct R1), with i_od the current in the 10 kOhm load between OUTN and
OUTP. Range A uses Ct = 4 pF, range B 8 pF.

2. Ports
========

The ports are listed below in the order of the subcircuit ``bielec``.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Port
     - Function
   * - INP, INN
     - Microphone terminals. Their DC is set inside. Outside leakage into either should stay below
       1 pA; 0.9 pA into one side alone moves the output by at most 0.48 uA (schematic, bench leak).
   * - OUTP, OUTN
     - Differential current outputs with their common mode held at VREF (about M1's V_GS) by the CMFB.
       The next stage is 10 kOhm between them with 0.5 pF on each.
   * - IBIAS
     - 1 uA reference current into the pin, sunk by an nfet diode.
   * - EN
     - 1.8 V CMOS, high enables. Low turns every bias current off.
   * - RANGE
     - 0 selects range A (50 mV peak), 1 selects range B (100 mV peak).
   * - VDD, VSS
     - One supply of 1.62 to 1.98 V.

3. Operating conditions
=======================

The figures of this datasheet are simulated at the three corners below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - typical
   * - slow_cold
     - ss
     - 1.62 V
     - -40 C
     - high
   * - fast_hot
     - ff
     - 1.98 V
     - 85 C
     - low

4. Electrical characteristics
============================

Every figure below is simulated on the schematic by ``signoff run signoff/bielec.toml``, in the bench
named in the last column. The core is not drawn yet, so no figure is extracted.

.. list-table::
   :header-rows: 1
   :widths: 34 18 9 9 9 8 13

   * - Parameter (row)
     - Limit
     - tt
     - slow_cold
     - fast_hot
     - Unit
     - Bench
   * - Range A transfer at 1 kHz (transfer_a)
     - 0.10125 to 0.16875 mA/V
     - 0.1284
     - 0.1036
     - 0.1636
     - mA/V
     - ac
   * - Range B transfer at 1 kHz
     - 
     - 0.0646
     - 0.0522
     - 0.0825
     - mA/V
     - ac
   * - Range ratio B over A (ratio)
     - 0.49 to 0.51
     - 0.5029
     - 0.5039
     - 0.5039
     - 
     - ac
   * - Input noise, 100 Hz to 10 kHz, range A (noise_a)
     - at most 15 uV rms
     - 6.65
     - 7.20
     - 6.24
     - uV rms
     - noise
   * - High-pass corner, range A (fhp)
     - at most 100 Hz
     - 4.4
     - 6.6
     - 7.4
     - Hz
     - ac
   * - High-pass corner, range B
     - 
     - 2.2
     - 3.3
     - 3.1
     - Hz
     - ac
   * - Phase margin, differential loop, worse range (pm_dm)
     - at least 45 deg
     - 87.6
     - 96.5
     - 84.1
     - deg
     - stab
   * - Phase margin, input CM loop, worse range (pm_cmi)
     - at least 45 deg
     - 89.0
     - 51.5
     - 73.2
     - deg
     - stab
   * - Phase margin, output CM loop, worse range (pm_cmo)
     - at least 45 deg
     - 72.8
     - 74.7
     - 72.9
     - deg
     - stab
   * - Start-up, worse range (startup)
     - at most 5 ms
     - 0.002
     - 0.109
     - 0.001
     - ms
     - startup
   * - THD at full scale, worse range (thd_stretch)
     - at most 1% (stretch)
     - 0.052
     - 0.069
     - 0.043
     - %
     - thd
   * - Lowest V_DS of Mo1 and Mo2 at full scale, range A
     - 
     - 363
     - 441
     - 289
     - mV
     - thd
   * - Transfer in a transient, range A (func_typ at tt)
     - 0.1215 to 0.1485 mA/V at tt
     - 0.1282
     - 
     - 
     - mA/V
     - func
   * - Ratio after a live range change (func_corners)
     - 0.49 to 0.51
     - 0.5034
     - 0.5039
     - 0.5035
     - 
     - func
   * - Largest F to INP difference (vfi)
     - within 10 mV
     - 0.082
     - 0.00001
     - 0.002
     - mV
     - ac
   * - Offset from 0.9 pA into INP alone (leak_offset)
     - within 1 uA
     - 0.48
     - 0.25
     - 0.35
     - uA
     - leak
   * - Output 20 ms after EN under a full-scale tone (toneon_offset)
     - within 1 uA
     - -2.56
     - -1.57
     - -2.54
     - uA
     - toneon, missed

The rows judged at tt alone are listed below (schematic, same run).

.. list-table::
   :header-rows: 1
   :widths: 50 25 15 10

   * - Parameter (row)
     - Limit
     - Result
     - Bench
   * - Supply current, enabled (idd)
     - at most 180 uA
     - 75.8 uA
     - idd
   * - Input noise, stretch goal (noise_stretch)
     - at most 8 uV rms
     - 6.65 uV rms
     - noise
   * - Supply rejection at 1 kHz, worst of 30 seeds (psrr)
     - at least 46 dB
     - 81.3 dB
     - psrr
   * - Offset, 3 sigma of 30 seeds (offset)
     - within 1 uA
     - -0.20 to +0.24 uA
     - offset
   * - Range ratio, 30 seeds (ratio_mismatch)
     - 0.49 to 0.51
     - 0.5028 to 0.5030
     - ac

R1 is 19.3 kOhm at tt (res_high_po, W=1.41 um, L=82.7 um), where the specification gives
18.5 kOhm. It was centred from the three corners' ac runs so that the transfer window holds at every
corner with Ct at 4.00 pF.

5. Typical curves
=================

The transfer in both ranges at every corner (schematic, bench ac of the signoff run):

.. image:: img/transfer.png

The input-referred noise density in range A (schematic, bench noise of the signoff run):

.. image:: img/noise.png

The whole circuit with its logic at tt: power-up, EN at 0.2 ms, a 20 mV tone from 1.5 ms and RANGE
to B at 4.5 ms (schematic, bench func of the signoff run):

.. image:: img/func.png

The core is not drawn yet, so there is no layout figure.

6. Departures and open items
============================

The input bias is a replica-biased nfet channel per side, not the specification's anti-parallel
diode-connected pfets. Leakage alone gave hundreds of GOhm below 85 C, so 0.9 pA into one input moved
the output by up to 8.6 uA. The channel holds R_p between 5.9 and 10.2 GOhm at every corner.

I_C is 8 uA on PB plus a 2 uA trim that the output CM loop steers, so the VCMFB pole sits far above
that loop's unity gain.

Raising EN while a full-scale tone is present still leaves an output offset of about 2.6 uA 20 ms
later, which decays with R_p Ct (25 to 40 ms). The model, the logic bench, the control logic's flow
and the core's layout are not built yet. CI prints every open item from signoff/pending.
