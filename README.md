# kurvefront

kurvefront is one channel of a fully differential, capacitively coupled ECG amplifier in SKY130 with a closed-loop gain of 50 (33.98 dB), built to share a noisy 1.8 V rail with a digital core. The electrodes drive 20 pF input capacitors into a PMOS-input two-stage OTA, and 0.4 pF feedback capacitors set the gain by a count of equal MIM units. PMOS pseudo-resistors across the feedback capacitors set the DC level and a sub-hertz high-pass corner. A difference-difference CMFB amplifier locks the output common mode to a 0.6 V reference, so supply ripple reaches both halves alike and only mismatch turns it into signal.

```
             Cin 20 pF             Cf 0.4 pF, pseudo-R in parallel
  inp ──┤├──┬─────────────────────┤├───────────────┐
            sump ─┐  kf_stage1      kf_stage2        ├── outp ── 5 pF (ADC)
            sumn ─┘  lvt PMOS pair  NMOS CS, Miller  ├── outn ── 5 pF (ADC)
  inn ──┤├──┴─────────────────────┤├───────────────┘   │
                     ▲ cmfb                             │ sense
                     └──────── kf_cmfb (DDA) ◄──────────┘◄── vcm 0.6 V
  kf_bias (beta multiplier with start-up) ── vbp, vbn to every block
```

## Results

Every figure is from transistor-level simulation of the schematic, with junction areas and estimated wire loads; nothing is drawn or extracted yet. The typical column is from `make` (all benches at tt) and the worst column from the full `signoff run signoff/kurvefront.toml`, both run on 2026-12-25.

| figure | limit | tt | all three corners | source |
|---|---|---|---|---|
| differential gain at 200 Hz | 33.5 to 34.3 dB | 33.94 dB | 33.93 to 33.94 dB | schematic, ac |
| input-referred noise, 1 to 250 Hz | at most 6 uVrms | 3.22 uVrms | 3.22 to 5.56 uVrms (ff_hot) | schematic, noise |
| upper -3 dB bandwidth | at least 2 kHz | 34.6 kHz | 26.6 (ss_cold) to 45.1 kHz | schematic, ac |
| input-referred PSRR at 1 kHz, worst of 20 mismatch samples | at least 60 dB | 96.5 dB | tt only | schematic, reject |
| supply to differential output at 1 MHz, worst of 20 samples | at most -40 dB | -68.4 dB | tt only | schematic, reject |
| phase margin, differential loop | at least 65 deg | 89.4 deg | 89.3 to 89.5 deg | schematic, loop |
| phase margin, common-mode loop | at least 55 deg | 77.9 deg | 76.0 (ff_hot) to 79.3 deg | schematic, loop |
| supply current at 1.8 V, 27 C | at most 32 uA | 19.1 uA | tt only | schematic, dc |
| input tail source-drain voltage | at least 150 mV | 793 mV | 451 (ss_cold) to 1148 mV | schematic, dc |
| 200 Hz tone gain in the full transient | 33.5 to 34.3 dB | 33.95 dB | 33.93 to 33.95 dB | schematic, tran |
| bias start-up, on ratio | 0.95 to 1.05 | 1.00 | 1.00 | schematic, startup |
| CMRR at 50 Hz, worst of 20 samples (stretch) | at least 55 dB | 68.8 dB | tt only | schematic, reject |
| gain agreement of the model at 200 Hz | at most 0.2 dB | not built | | model |
| high-pass corner (stretch) | at most 1 Hz | not built | | model |

The project holds some rows of its own:

| figure | limit | tt | all three corners |
|---|---|---|---|
| output common mode at idle | 580 to 620 mV | 602 mV | 600 to 603 mV |
| output common mode, 20 mismatch samples | 580 to 620 mV | 589 to 617 mV | tt only |
| CMFB half-tail source-drain voltage | at least 150 mV | 715 mV | 379 (ss_cold) to 1063 mV |
| output common mode at +-0.25 V swing | 580 to 620 mV | 602 to 603 mV | 588 (ff_hot) to 603 mV |
| output common mode after a start at vdd | 580 to 620 mV | 604 mV | 603 to 605 mV |
| summing-node common mode at idle | 500 to 700 mV | 602 mV | 600 to 603 mV |
| pseudo-resistor R at 0 V | at least 1.15 TOhm | 56.7 TOhm | 0.149 (ff_hot, open) to 980 TOhm |

Open items, with their best figures, are listed in `signoff/pending`. The design notes in `doc/design_notes.md` record each failure met on the way, and `doc/design_review.rst` the review findings and the rows that cover them.

## Running it

The sign-off tool `signoff` must be on the PATH, with ngspice and the SKY130 PDK under `$PDK_ROOT`. Only a `SIGNOFF PASS` from `signoff run` means signed off. `SIGNOFF OPEN` means that everything still failing is on the pending list.

| command | what it does |
|---|---|
| `make` | installs the Python packages it needs, runs every bench at tt and prints the results table |
| `make test` | installs the same, runs the pytest tests, then `signoff run` on each configuration in `signoff/` |

`bash .ci/run` is the CI job. It installs what is missing, calls `make test`, and prints `signoff/pending`.

## Blocks

| cell | file | contents |
|---|---|---|
| kf_stage1 | `cells/kf_stage1.spice` | lvt input pair (4 fingers a side), tail, CM steering pair, 20 um NMOS loads split between vbn and cmfb |
| kf_stage2 | `cells/kf_stage2.spice` | NMOS common-source stages, PMOS current sources, 4 pF Miller capacitors with nulling resistors |
| kf_cmfb | `cells/kf_cmfb.spice` | two degenerated lvt pairs comparing each output with vcm, summed into the cmfb diode |
| kf_pseudores | `cells/kf_pseudores.spice` | eight minimum-diffusion pfet_01v8 in series, in one n-well on the output, with its well diode |
| kf_bias | `cells/kf_bias.spice` | beta multiplier with N = 8 and a res_high_po resistor, start-up latch, vbp and vbn with decoupling |
| kf_ota | `cells/kf_ota.spice` | stage 1, stage 2 and CMFB with their wire estimates |
| kf_core | `cells/kf_core.spice` | kf_ota and the two pseudo-resistors; the cell to be drawn |
| kf_channel | `cells/kf_channel.spice` | kf_core with kf_capnet: Cin (50 units), Cf (1 unit) and their wire estimates |
| kurvefront | `cells/kurvefront.spice` | kf_bias and one kf_channel |

### Ports

| port | direction | level | notes |
|---|---|---|---|
| inp, inn | input | AC coupled | electrodes |
| outp, outn | output | 0.6 V common mode | ADC, 5 pF each |
| vcm | input | 0.6 V | output common-mode reference, drives CMFB gates only |
| vdd | supply | 1.62 to 1.98 V | shared with the digital core |
| vss | ground | 0 V | |

## Benches

Every bench feeds each electrode through 51 kOhm in parallel with 47 nF, the reference through 10 kOhm, and loads each output with 5 pF. Each run uses one ngspice thread.

| bench | analysis | figures |
|---|---|---|
| ac | .ac, 0.1 mHz to 10 MHz | gain_db, f3db_khz, fhp_hz |
| noise | .noise, 1 to 250 Hz | vin_uvrms (root sum of squares), noise_sim_uvrms, pseudo_est_uvrms (estimate) |
| dc | 2 ms idle transient | idd_ua, tail_vsd_mv, vocm_mv, dda_vsd_mv, vsum_mv |
| tran | 25 ms transient with offset, mains CM and supply ripple | gain_db, phase_deg (`benches/measure.py`) |
| swing | 25 ms transient at +-0.25 V per output | vocm_mv, swing_mv (`benches/measure.py`) |
| loop | Tian's method at the core's outputs | pm_dm_deg, pm_cm_deg, unity-gain frequencies |
| reject | operating point and .ac on the supply and the input CM, 20 mismatch samples | psrr_db, vdd_atten_1mhz_db, cmrr_db, vocm_mismatch_mv, vout_offset_mv |
| startup | kf_bias from 0 V with 10 us and 10 ms ramps | on_ratio |
| recover | 5 ms from outputs and summing nodes at vdd | vocm_mv |
| pseudores | DC on one kf_pseudores | r_tohm, r_large_tohm, sum_drop_mv |

The noise bench replaces each pseudo-resistor by a noiseless resistor of its measured R, because ngspice's adjoint noise solve fails with the off pseudo-resistor devices in the circuit. The reason and the check behind it are in the design notes.
