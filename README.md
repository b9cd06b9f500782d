# kurvefront

kurvefront is one channel of a fully differential, capacitively coupled ECG amplifier in SKY130 with a closed-loop gain of 50 (33.98 dB), built to share a noisy 1.8 V rail with a digital core. The electrodes drive 91 pF input capacitors into a PMOS-input two-stage OTA, and 1.8 pF feedback capacitors set the gain by a count of equal MIM units. A diode-connected PMOS pseudo-resistor across each feedback capacitor sets the DC level and a sub-hertz high-pass corner. A difference-difference CMFB amplifier locks the output common mode to a 0.6 V reference, so supply ripple reaches both halves alike and only mismatch turns it into signal. The core (OTA, CMFB and pseudo-resistors) is drawn, and every channel figure below except noise is simulated with its extracted netlist. A Verilog-A model, fitted at each corner from block simulations of the extracted core, carries the records too long for transistors. The datasheet for a designer who places the IP is `doc/datasheet.md`.

```
             Cin 91 pF             Cf 1.8 pF, pseudo-R in parallel
  inp ──┤├──┬─────────────────────┤├───────────────┐
            sump ─┐  kf_stage1      kf_stage2        ├── outp ── 5 pF (ADC)
            sumn ─┘  lvt PMOS pair  NMOS CS, Miller  ├── outn ── 5 pF (ADC)
  inn ──┤├──┴─────────────────────┤├───────────────┘   │
                     ▲ cmfb                             │ sense
                     └──────── kf_cmfb (DDA) ◄──────────┘◄── vcm 0.6 V
  kf_bias (weak-inversion beta multiplier with start-up) ── vbp, vbn to every block
```

## Results

The figures are from the full `signoff run signoff/kurvefront.toml` of 2026-12-25 (tt, ss_cold at 1.62 V and -20 C, ff_hot at 1.98 V and 85 C). "Extracted core" means kf_core extracted from its layout (capacitance only), with kf_bias as a schematic and Cin, Cf and their wire estimates as kit devices. signoff labels these rows "met on the schematic", because kf_bias is not drawn.

| figure | limit | tt | all three corners | source |
|---|---|---|---|---|
| differential gain at 200 Hz | 33.5 to 34.3 dB | 33.94 dB | 33.93 to 33.94 dB | extracted core, ac |
| input-referred noise, 1 to 250 Hz | at most 6 uVrms | 2.71 uVrms | 2.71 to 2.92 uVrms (ss_cold) | schematic, noise (pseudo-resistor share estimated) |
| upper -3 dB bandwidth | at least 2 kHz | 39.1 kHz | 28.6 (ss_cold) to 53.8 kHz | extracted core, ac |
| input-referred PSRR at 1 kHz, worst of 20 mismatch samples | at least 60 dB | 93.8 dB | tt only | extracted core, reject |
| supply to differential output at 1 MHz, worst of 20 samples | at most -40 dB | -60.5 dB | tt only | extracted core, reject |
| phase margin, differential loop | at least 65 deg | 89.0 deg | 88.8 to 89.1 deg | extracted core, loop |
| phase margin, common-mode loop | at least 55 deg | 64.8 deg | 62.3 (ff_hot) to 66.4 deg | extracted core, loop |
| supply current at 1.8 V, 27 C | at most 32 uA | 19.1 uA | tt only | extracted core, dc |
| input tail source-drain voltage | at least 150 mV | 794 mV | 452 (ss_cold) to 1148 mV | extracted core, dc |
| 200 Hz tone gain in the full transient | 33.5 to 34.3 dB | 33.95 dB | 33.94 to 33.95 dB | extracted core, tran |
| bias start-up, on ratio | 0.95 to 1.05 | 1.00 | 1.00 | schematic, startup |
| CMRR at 50 Hz, worst of 20 samples (stretch) | at least 55 dB | 68.6 dB | tt only | extracted core, reject |
| gain agreement of the model at 200 Hz | at most 0.2 dB | 0.00007 dB | 0.00007 to 0.00014 dB (ss_cold) | model against the extracted core, model |
| high-pass corner (stretch) | at most 1 Hz | 1.8 mHz | 0.08 mHz (ss_cold) to 0.75 Hz (ff_hot) | model, model |

The project holds rows of its own:

| figure | limit | tt | all three corners | source |
|---|---|---|---|---|
| output common mode at idle | 580 to 620 mV | 601 mV | 601 mV | extracted core, dc |
| output common mode, 20 mismatch samples | 580 to 620 mV | 594 to 610 mV | tt only | extracted core, reject |
| CMFB half-tail source-drain voltage | at least 150 mV | 717 mV | 380 (ss_cold) to 1065 mV | extracted core, dc |
| output common mode at +-0.25 V swing | 580 to 620 mV | 601 to 606 mV | 596 (ff_hot) to 613 mV (ss_cold) | extracted core, swing |
| output common mode 5 ms after a start at vdd | 580 to 620 mV | 602 mV | 601 to 604 mV | extracted core, recover |
| summing-node common mode at idle | 500 to 700 mV | 601 mV | 601 mV | extracted core, dc |
| step overshoot | at most 1 % | 0.0 % | 0.0 % | extracted core, step |
| 5 Hz gain at full swing less gain at 2 mVpp | within 0.2 dB | -0.001 dB | -0.046 dB (ff_hot) | extracted core, lowtone |
| 5 Hz THD at +-0.25 V per output | at most 1 % | 0.12 % | 0.0015 to 0.80 % (ff_hot) | extracted core, lowtone |
| inversion coefficient of the reference's ratioed pair | at most 0.1 | 0.060 | 0.060 to 0.064 | schematic, bias |
| pseudo-resistor R at 0 V | at least 1.15 TOhm | 50.2 TOhm | 0.131 (ff_hot, out of reach) to 978 TOhm | schematic, pseudores |
| gain of the Verilog-A model at 200 Hz | 33.5 to 34.3 dB | 33.94 dB | 33.93 to 33.94 dB | model, model |

Other figures from the same run:

| figure | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|
| high-pass corner (ac bench) | 1.7 mHz | below the 0.1 mHz start of the sweep | 0.74 Hz | extracted core |
| 1 % settling after a 4 mV step | 18.8 us | 25.7 us | 13.7 us | extracted core |
| summing-node CM 5 ms after a start at vdd | 836 mV | 1170 mV | 653 mV | extracted core |
| reference current | 1.00 uA | 0.735 uA | 1.39 uA | schematic |
| I·R/(UT ln 8) of the reference | 1.53 | 1.47 | 1.58 | schematic |

The recover row holds only the output common mode. After a start at vdd the summing nodes stay above vbn for seconds to an hour, and until then the CM steering pair holds the tail and the channel does not amplify. `make recovery` records how long they take (doc/recovery.md). The 200-sample mismatch run is in doc/mismatch.md, and the crossings of the supply and passive ranges in doc/crossings.md.

Open items, with their best figures, are listed in `signoff/pending`. The design notes in `doc/design_notes.md` record each failure met on the way, `doc/design_review.rst` the review findings and the rows that cover them, and `doc/attempts/` the four attempts on the pseudo-resistor's R.

## Running it

The sign-off tool `signoff` must be on the PATH, with ngspice, OpenVAF, Magic, Netgen and the SKY130 PDK under `$PDK_ROOT`. Only a `SIGNOFF PASS` from `signoff run` means signed off. `SIGNOFF OPEN` means that everything still failing is on the pending list.

| command | what it does |
|---|---|
| `make` | installs the Python packages it needs, draws kf_core, runs every bench at tt and prints the results table |
| `make test` | installs the same, draws kf_core, runs the pytest tests, then `signoff run` on each configuration in `signoff/` |

`bash .ci/run` is the CI job. It installs what is missing, calls `make test`, and prints `signoff/pending`. A whole run takes about twelve minutes on 8 cores, most of it the lowtone bench.

Outside CI:

| command | what it does |
|---|---|
| `make crossings` | the benches at the supply and passive crossings of `crossings/kurvefront.toml` (doc/crossings.md) |
| `make mismatch` | the reject bench with 200 fixed-seed samples at tt, summarised by `benches/mismatch.py` (doc/mismatch.md) |
| `make recovery` | the return of the summing nodes after a start at vdd, up to 1e5 s, from `long/kurvefront.toml` (doc/recovery.md) |
| `make layout-plot` | redraws `doc/kf_core_layout.png` from the GDS |
| `make records` | the long records on the Verilog-A model at the three corners, and one beat against the transistors, from `long/kurvefront.toml` (doc/records.md) |
| `make datasheet` | `make records`, fresh ac, noise, model and reject runs, and the datasheet's plots drawn from them by `doc/plots.py` |

## Blocks

| cell | file | contents |
|---|---|---|
| kf_stage1 | `cells/kf_stage1.spice` | lvt input pair (4 instances a side), tail, CM steering pair, 20 um NMOS loads split between vbn (W 3 um) and cmfb (W 24 um) |
| kf_stage2 | `cells/kf_stage2.spice` | NMOS common-source stages, PMOS current sources, 4 pF Miller capacitors with nulling resistors |
| kf_cmfb | `cells/kf_cmfb.spice` | two degenerated lvt pairs comparing each output with vcm, summed into a W 32 um cmfb diode |
| kf_pseudores | `cells/kf_pseudores.spice` | one diode-connected pfet_01v8 (W 0.42 um, L 1 um) in an n-well on the output |
| kf_bias | `cells/kf_bias.spice` | beta multiplier with N = 8 in weak inversion, the ratioed pair's bulks on their sources (p-well over deep n-well), a res_high_po resistor, start-up latch, vbp and vbn with decoupling |
| kf_ota | `cells/kf_ota.spice` | stage 1, stage 2 and CMFB |
| kf_core | `cells/kf_core.spice` | kf_ota and the two pseudo-resistors; the drawn cell |
| kf_channel | `cells/kf_channel.spice` | kf_core with kf_capnet: Cin (50 units of 30 um x 30 um), Cf (1 unit) and their wire estimates |
| kurvefront | `cells/kurvefront.spice` | kf_bias and one kf_channel |
| kurvefront_va | `model/kurvefront.va` | the channel as equations (Verilog-A), fitted per corner by `model/fit.py` from the block decks in `model/decks/` |

### Ports

| port | direction | level | notes |
|---|---|---|---|
| inp, inn | input | AC coupled | electrodes, 91 pF each |
| outp, outn | output | 0.6 V common mode | ADC, 5 pF each |
| vcm | input | 0.6 V | output common-mode reference, drives CMFB gates only |
| vdd | supply | 1.62 to 1.98 V | shared with the digital core |
| vss | ground | 0 V | |

## Layout

`layout/kf_core.py` draws kf_core with klayout.db from the kit's layers into `build/gds/kf_core.gds`, and `signoff run signoff/kf_core.toml` checks it: DRC clean in the kit's KLayout deck and in Magic's full rules, LVS matched, 25,902 um2 against 40,000, and the planted fault (one input-pair instance wired to the other side's drain) refused by LVS. The input pair is two rows, ABBABAAB over BAABABBA, with a dummy at each end of each row, in one n-well on the tail net with the steering pair. The tail has its own n-well on vdd. The halves are mirrored about a vertical axis, the loads and the CMFB diode are stacks of one W = 4 um unit, and each CMFB pair has its 125 kOhm resistor beside it. Every port and the probed inner nets (the stage-1 tail and the CMFB half-tail sources) are labelled on metal in the top cell. The core on its own, biased by the bench at kf_bias's branch currents of each corner, is held by the core bench in `signoff/kf_core.toml`: output CM 604 to 606 mV and tail source-drain voltage at least 448 mV on the extracted netlist.

![kf_core layout](doc/kf_core_layout.png)

## Benches

Every bench feeds each electrode through 51 kOhm in parallel with 47 nF, the reference through 10 kOhm, and loads each output with 5 pF. Each run uses one ngspice thread.

| bench | analysis | figures |
|---|---|---|
| ac | .ac, 0.1 mHz to 10 MHz | gain_db, f3db_khz, fhp_hz |
| noise | .noise, 1 to 250 Hz | vin_uvrms (root sum of squares), noise_sim_uvrms, pseudo_est_uvrms (estimate) |
| dc | 2 ms idle transient, kf_core instantiated in the deck | idd_ua, tail_vsd_mv, vocm_mv, dda_vsd_mv, vsum_mv |
| tran | 25 ms transient with offset, mains CM and supply ripple | gain_db, phase_deg (`benches/measure.py`) |
| swing | 25 ms transient at +-0.25 V per output | vocm_mv, swing_mv (`benches/measure.py`) |
| loop | Tian's method at the core's outputs | pm_dm_deg, pm_cm_deg, unity-gain frequencies |
| reject | operating point and .ac on the supply and the input CM, 20 mismatch samples | psrr_db, vdd_atten_1mhz_db, cmrr_db, vocm_mismatch_mv, vout_offset_mv |
| startup | kf_bias from 0 V with 10 us and 10 ms ramps | on_ratio |
| bias | operating point of kf_bias with a weak-inversion replica | i_ref_ua, ir_ratio, n_device, n_weak, ic_max |
| recover | 5 ms from outputs and summing nodes at vdd | vocm_mv, vsum_end_mv |
| pseudores | DC on one kf_pseudores | r_tohm, r_pos_tohm and r_neg_tohm (at +-0.25 V), sum_drop_mv |
| step | 4 mV differential step with a 1 us edge | overshoot_pct, settle_us, step_mv (`benches/measure.py`) |
| lowtone | 5 Hz tone at +-0.25 V per output and at 2 mVpp, 40 s of settling | gain_small_db, gain_full_db, gain_delta_db, thd_pct (`benches/measure.py`) |
| core | kf_core alone, biased by the bench (`signoff/kf_core.toml`) | vocm_mv, tail_vsd_mv, vsum_mv |
| model | command `model/bench.py`: capacitor network, open-loop core (.ac, DC sweep, .noise) and one pseudo-resistor's I-V at the corner, fit, then the compiled model and the transistor channel | gain_db, gain_err_db, fhp_hz, f3db_khz, vin_uvrms, the fitted parameters |
| recover_long | the recover start for 1e5 s (`long/kurvefront.toml`) | times at which the summing nodes pass vbn, 700, 650 and 620 mV |
| ecg, subhertz, offset_step | command `model/records.py` on the fitted model (`long/kurvefront.toml`) | error of a 10 s ECG record, gain from 1 uHz to 100 Hz, return time after a 0.3 V electrode step |
| ecg_short | the same, one 0.5 s beat on the model and on the transistors | agree_rms_uv, agree_peak_uv |

The noise bench replaces each pseudo-resistor by a noiseless resistor of its measured R and wires the channel from kf_ota's schematic, because ngspice's adjoint noise solve fails with the off pseudo-resistor device in the circuit. The reason and the check behind it are in the design notes.
