# bielec

bielec is a balanced charge-to-current microphone preamplifier, built as SKY130 hard IP for an
always-listening keyword-spotting accelerator. It converts the microphone voltage to a differential
output current at 0.135 mA/V, with 15 uV rms of input noise from 100 Hz to 10 kHz, and has two input
ranges (50 mV and 100 mV peak). The microphone's short-circuit current is sensed directly at two
virtual grounds, the output is sensed indirectly through a matched pair of output devices, and the
whole amplifier is biased by common-mode loops only, with no coupling capacitors.

## 1. Block diagram

```
                VDD ─────────────┬──────────────────┬────────────────────┐
                                 │                  │                    │
                            [stage2]          I_F on PB        I_C: 8 uA on PB + trim on VCMFB ◄── [cmfb] ◄── VREF
                                 │                  │                    │                  senses OUTP, OUTN
  mic ── INP ──┬── M1P ── D1P ──►│ mirror ── GP ──► Mo1P ── FP          Mo2P ── OUTP ──► load
  5 pF + v_m   │   (core)                     (Mo1P and Mo2P identical, gate GP, source VSS)
               ├── Ct_A, and Ct_B through the range switches ── FP ── R1 ── FN   (core)
               └── nfet channel, replica-biased from PB ──────── FP               (inbias)
  IBIAS, EN ──► [bias] ──► PB, NB, VREF, RDY          EN, RANGE, RDY ──► [ctrl] ──► SELA, SELB
```

The N side mirrors the P side. Each block is one file in spice/, and spice/bielec.spice wires them
with the port order INP INN OUTP OUTN IBIAS EN RANGE VDD VSS. The control logic is
rtl/bielec_ctrl.sv, synthesised by Yosys to sky130_fd_sc_hd cells and written as SPICE into build/.

R1 is res_high_po W=1.41 um, L=82.7 um, 19.3 kOhm at tt, where the specification gives 18.5 kOhm. It
was centred from the three corners' ac runs so that the transfer window of plus and minus 25% holds at
every corner with Ct at 4.00 pF.

The input bias departs from the specification's anti-parallel diode-connected pfets. Their resistance
is leakage alone, hundreds of GOhm below 85 C, so the 1 pA of outside leakage that the port table
allows into one input moved the output by up to 8.6 uA. Each side now holds IN to F through a long
nfet channel in an isolated p-well on F, gated by a replica that PB feeds with about 33 nA, so R_p
stays between 5.9 and 10.2 GOhm at every corner. The input is still biased by the common-mode loop
through F alone.

I_C is split into 8 uA on the fixed line PB and a 2 uA trim that the
output common-mode loop steers, so that loop's second pole stays far above its unity gain.

## 2. Results

All figures below come from `signoff run signoff/bielec.toml` and are simulated on the schematic,
because the core is not drawn yet. The corners are tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C,
high R and C) and fast_hot (ff, 1.98 V, 85 C, low R and C).

The table lists each row of the specification that a transistor bench judges, with the project's
own rows below it. Values are given as tt / slow_cold / fast_hot unless a single corner is named.

| Row | Limit | Result | Bench |
|---|---|---|---|
| transfer_a, range A transfer at 1 kHz | 0.10125 to 0.16875 mA/V | 0.1284 / 0.1036 / 0.1636 mA/V | ac |
| noise_a, input noise 100 Hz to 10 kHz, range A | at most 15 uV rms | 6.65 / 7.20 / 6.24 uV rms | noise |
| noise_stretch, at tt (stretch) | at most 8 uV rms | 6.65 uV rms | noise |
| psrr, worst of 30 seeds at tt | at least 46 dB | 81.3 dB | psrr |
| ratio, range B over range A | 0.49 to 0.51 | 0.5029 / 0.5039 / 0.5039 | ac |
| ratio_mismatch, 30 seeds at tt | 0.49 to 0.51 | 0.5028 to 0.5030 | ac |
| offset, 3 sigma of 30 seeds at tt | within 1 uA | -0.20 to +0.24 uA | offset |
| pm_dm, worst of both ranges | at least 45 deg | 87.6 / 96.5 / 84.1 deg | stab |
| pm_cmi, worst of both ranges | at least 45 deg | 89.0 / 51.5 / 73.2 deg | stab |
| pm_cmo, worst of both ranges | at least 45 deg | 72.8 / 74.7 / 72.9 deg | stab |
| idd, at tt | at most 180 uA | 75.8 uA | idd |
| fhp, range A high-pass corner | at most 100 Hz | 4.4 / 6.6 / 7.4 Hz | ac |
| startup, worst of both ranges | at most 5 ms | 0.002 / 0.109 / 0.001 ms | startup |
| func_typ, range A transfer in a transient at tt | 0.1215 to 0.1485 mA/V | 0.1282 mA/V | func |
| func_corners, ratio after a live range change | 0.49 to 0.51 | 0.5034 / 0.5039 / 0.5035 | func |
| thd_stretch, full scale, worst of both ranges (stretch) | at most 1% | 0.052 / 0.069 / 0.043 % | thd |
| vfi, largest F to INP difference | within 10 mV | 0.082 / 0.00001 / 0.002 mV | ac |
| stab_closed_loop, stab against the top netlist | within 0.5% | at most 0.07% | stab |
| leak_offset, 0.9 pA into INP alone | within 1 uA | 0.48 / 0.25 / 0.35 uA | leak |
| toneon_offset, EN under a full-scale tone, 20 ms | within 1 uA | -2.56 / -1.57 / -2.54 uA (missed) | toneon |

The model, the logic bench, the control logic's flow and the core's layout are not built yet, so the
rows model_agreement, rtl_* and flow_* are not measured and stand on the pending list.

Open items are printed by CI from signoff/pending. Among them is a case from the second review of the
plan: raising EN under a full-scale tone stores the tone's value on Ct, and the output has not
recovered 20 ms later (bench toneon).

## 3. Use

The main job runs the whole circuit at typical, with its logic, and prints the transfer in both
ranges:

    make sim

The tests run pytest on the measurement code and then `signoff run` on every configuration in
signoff/:

    make test

Sign-off uses the `signoff` command, which this project needs and does not contain. Only its last
line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is on the pending
list.
