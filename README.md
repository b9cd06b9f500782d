# kurvefront

kurvefront is one channel of a fully differential, capacitively coupled ECG amplifier in SKY130 with a closed-loop gain of 50 (33.98 dB), built to share a noisy 1.8 V rail with a digital core. The electrodes drive 91 pF input capacitors into a PMOS-input two-stage OTA, and 1.8 pF feedback capacitors set the gain by a count of equal MIM units. A diode-connected PMOS pseudo-resistor across each feedback capacitor sets the DC level and a sub-hertz high-pass corner. Beside each pseudo-resistor a restore device ties its summing node to its output while the restore input is high, so after an electrode-offset step with a 10 us edge or a stuck start the channel is blanked for about 6 ms (the restore logic's T_DETECT plus T_RESTORE) and then amplifies again from its old output level. At 85 C a +0.3 V step with a 1 us edge can leave sat low, so no restore follows and the channel returns through the pseudo-resistors. kf_satdet raises sat when an output saturates or the summing nodes leave their range, and holds it for about 2.5 ms, and the restore logic kf_restore drives restore from sat on a 32.768 kHz clock. A difference-difference CMFB amplifier locks the output common mode to a 0.6 V reference, so supply ripple reaches both halves alike and only mismatch turns it into signal. The core (OTA, CMFB, pseudo-resistors and restore devices) is drawn, and every channel figure below except noise, the pseudo-resistor's R and the kf_satdet rows is simulated with its extracted netlist. kf_bias and kf_satdet are schematics in every run, and Cin and Cf are kit devices with wire estimates. A Verilog-A model, fitted at each corner from block simulations of the extracted core, carries the records too long for transistors. The datasheet for a designer who places the IP is `doc/datasheet.md`.

```
             Cin 91 pF        Cf 1.8 pF, pseudo-R and restore device in parallel
  inp ──┤├──┬─────────────────────┤├───────────────┐
            sump ─┐  kf_stage1      kf_stage2        ├── outp ── 5 pF (ADC)
            sumn ─┘  lvt PMOS pair  NMOS CS, Miller  ├── outn ── 5 pF (ADC)
  inn ──┤├──┴─────────────────────┤├───────────────┘   │
                     ▲ cmfb                             │ sense
                     └──────── kf_cmfb (DDA) ◄──────────┘◄── vcm 0.6 V
  kf_satdet: outp, outn below vcm/4, or sump/sumn CM outside 3vcm/4..5vcm/4 ──► sat
             restore (logic) ──► input buffer ──► restore_gate of both restore devices
  kf_bias (weak-inversion beta multiplier with start-up) ── vbp, vbn to every block
```

## Results

The figures are from the full `signoff run signoff/kurvefront.toml` of 2026-12-25 (tt, ss_cold at 1.62 V and -20 C, ff_hot at 1.98 V and 85 C). It ends SIGNOFF OPEN: every row is met but pseudo_r, which is listed in `signoff/pending` as out of reach, and the two impulse stretch rows, which miss at ff_hot for the same reason and are listed there too. "Extracted core" means kf_core extracted from its layout (capacitance only), with kf_bias and kf_satdet as schematics and Cin, Cf and their wire estimates as kit devices. signoff labels these rows "met on the schematic", because kf_bias and kf_satdet are not drawn. Mismatch rows take the worst of 20 fixed-seed samples at tt, and their typical figure is the median.

| figure | limit | tt | all three corners | source |
|---|---|---|---|---|
| differential gain at 200 Hz | 33.5 to 34.3 dB | 33.93 dB | 33.93 to 33.93 dB | extracted core, ac |
| input-referred noise, 1 to 250 Hz | at most 6 uVrms | 2.71 uVrms | 2.61 to 2.91 uVrms (ss_cold) | schematic, noise (pseudo-resistor share estimated) |
| upper -3 dB bandwidth | at least 2 kHz | 39.1 kHz | 28.5 (ss_cold) to 53.8 kHz | extracted core, ac |
| input-referred PSRR at 1 kHz, 20 mismatch samples | at least 60 dB | 110 dB median | worst 92.5 dB, tt only | extracted core, reject |
| supply to differential output at 1 MHz, 20 samples | at most -40 dB | -68.7 dB median | worst -61.7 dB, tt only | extracted core, reject |
| phase margin, differential loop | at least 65 deg | 89.0 deg | 88.8 to 89.1 deg | extracted core, loop |
| phase margin, common-mode loop | at least 55 deg | 64.8 deg | 62.2 (ff_hot) to 66.4 deg | extracted core, loop |
| supply current at 1.8 V, 27 C | at most 32 uA | 19.2 uA | tt only | extracted core, dc |
| input tail source-drain voltage | at least 150 mV | 795 mV | 453 (ss_cold) to 1149 mV | extracted core, dc |
| 200 Hz tone gain in the full transient | 33.5 to 34.3 dB | 33.95 dB | 33.94 to 33.95 dB | extracted core, tran |
| bias start-up, on ratio | 0.95 to 1.05 | 1.00 | 1.00 | schematic, startup |
| CMRR at 50 Hz, 20 samples (stretch) | at least 55 dB | 80.1 dB median | worst 72.0 dB, tt only | extracted core, reject |
| gain agreement of the model at 200 Hz | at most 0.2 dB | 0.00013 dB | up to 0.00019 dB (ff_hot) | model against the extracted core, model |
| high-pass corner (stretch) | at most 1 Hz | 0.96 mHz | 0.16 mHz (ss_cold) to 0.34 Hz (ff_hot) | model, model |

The project holds rows of its own:

| figure | limit | tt | all three corners | source |
|---|---|---|---|---|
| output common mode at idle | 580 to 620 mV | 600.5 mV | 600.0 to 600.5 mV | extracted core, dc |
| output common mode, 20 mismatch samples | 580 to 620 mV | 599.0 mV median | 591.3 to 614.6 mV, tt only | extracted core, reject |
| CMFB half-tail source-drain voltage | at least 150 mV | 718 mV | 381 (ss_cold) to 1066 mV | extracted core, dc |
| output common mode at +-0.25 V swing | 580 to 620 mV | 600.5 to 605.0 mV | 595.3 (ff_hot) to 611.8 mV (ss_cold) | extracted core, swing |
| output common mode 5 ms after a start at vdd | 580 to 620 mV | 601.6 mV | 600.3 to 603.4 mV | extracted core, recover |
| summing-node common mode at idle | 500 to 700 mV | 600.5 mV | 600.0 to 600.5 mV | extracted core, dc |
| step overshoot | at most 1 % | 0.0 % | 0.0 % | extracted core, step |
| 5 Hz gain at full swing less gain at 2 mVpp, after 40 s of a steady tone | within 0.2 dB | -0.001 dB | -0.091 dB (ff_hot) | extracted core, lowtone |
| 5 Hz THD at +-0.25 V per output, after 40 s of a steady tone | at most 1 % | 0.10 % | 0.001 to 0.43 % (ff_hot) | extracted core, lowtone |
| inversion coefficient of the reference's ratioed pair | at most 0.1 | 0.060 | 0.060 to 0.064 | schematic, bias |
| pseudo-resistor R at 0 V | at least 1.15 TOhm | 94.6 TOhm | 0.292 (ff_hot, out of reach) to 497 TOhm | schematic, pseudores |
| gain of the Verilog-A model at 200 Hz | 33.5 to 34.3 dB | 33.94 dB | 33.93 to 33.94 dB | model, model |
| model's high-pass corner against the transistor channel's | at most 10 % | 5.3 % | 0.42 to 5.3 % (tt) | model and extracted core, model |
| model against transistors over one beat, rms | at most 0.2 % of 50 mV | 0.002 % | up to 0.038 % (ff_hot) | model and extracted core, ecg_short |
| displacement after the 3 mV, 100 ms impulse (stretch) | at most 100 uV | 3.2 uV | 0.30 to 796 uV (ff_hot, missed) | extracted core, impulse |
| slope after the same impulse (stretch) | at most 300 uV/s | 0.03 uV/s | 0.01 to 1711 uV/s (ff_hot, missed) | extracted core, impulse |
| return after a -0.3 V and a +0.3 V electrode-offset step with a 10 us edge, to the restore's release and within 5 mV, with kf_restore | at most 50 ms | 6.06 to 6.08 ms | 6.06 to 6.08 ms | extracted core and logic, restore_cosim |
| amplifying after power-up from 0 V, with kf_restore | at most 50 ms | 14 ms | 12 to 40 ms | extracted core and logic, restore_cosim |
| summing-node CM below 650 mV after a start at vdd, with kf_restore | at most 50 ms | 0.39 ms | 0.07 to 1.63 ms | extracted core and logic, restore_cosim |
| return after a +-0.3 V step with a 10 us edge to the release, sequence from a source | at most 50 ms | 6.01 to 6.02 ms | 6.01 to 6.02 ms | extracted core, restore_step |
| output step when the restore is released | at most 5 mV | 0.60 mV | 0.39 to 0.71 mV | extracted core, restore_step |
| amplifying after power-up, sequence from a source, 10 us ramp | at most 50 ms | 14 ms | 12 to 40 ms | extracted core, restore_powerup |
| the same, 10 ms ramp | at most 50 ms | 8 ms | 8 to 37 ms | extracted core, restore_powerup_slow |
| summing-node CM below 650 mV after a start at vdd, sequence from a source | at most 50 ms | 1.39 ms | 1.07 to 2.62 ms | extracted core, restore_recover |
| phase margin with the restore held high, both loops | at least 45 deg | 62.1 deg | 52.2 (ff_hot) to 82.3 deg | extracted core, loop |
| low-side trip of each output | 120 to 180 mV | 149.8 mV | 148.2 to 151.4 mV | schematic, satdet |
| lower trip of the summing-node CM flag | 400 to 500 mV | 446.0 mV | 443.3 to 446.0 mV | schematic, satdet |
| upper trip of the summing-node CM flag | 700 to 800 mV | 758.2 mV | 758.0 to 760.6 mV | schematic, satdet |
| kf_satdet supply current at idle | at most 0.3 uA | 0.118 uA | 0.100 to 0.149 uA | schematic, satdet |
| current drawn from vcm by kf_satdet | at most 0.1 uA | 0.075 uA | 0.070 to 0.083 uA | schematic, satdet |
| sat response to a step out of the window | at most 100 us | 28.6 us | 10.7 to 28.6 us | schematic, satdet |
| sat hold after the inputs return | 1.3 to 4.0 ms | 2.54 to 2.59 ms | 2.18 to 2.59 ms | schematic, satdet |
| kf_restore: failed checks, unknown outputs after reset, flow violations | 0 | 0, 0, 0 | tt only | logic_tb, logic_reset, logic_flow |
| kf_restore: worst setup and hold slack, slow and fast corners | at least 0 ns | setup 24415 ns, hold 0.163 ns (fast) | tt only | logic_flow |

Other figures from the same run:

| figure | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|
| high-pass corner (ac bench) | 0.91 mHz | 0.16 mHz | 0.33 Hz | extracted core |
| differential input impedance at 50 Hz | 69.7 MOhm | 62.2 MOhm | 78.8 MOhm | extracted core, ac |
| differential output offset, 20 mismatch samples | 0.26 mV median of the magnitude, -0.77 to 0.53 mV | tt only | tt only | extracted core, reject |
| 1 % settling after a 4 mV step | 18.8 us | 25.7 us | 13.7 us | extracted core |
| summing-node CM 5 ms after a start at vdd, restore low | 856 mV | 1177 mV | 684 mV | extracted core |
| reference current | 1.00 uA | 0.735 uA | 1.39 uA | schematic |
| I·R/(UT ln 8) of the reference | 1.53 | 1.47 | 1.58 | schematic |

The restore device brings the channel back from every stuck state within the restore rows. restore_cosim holds the channel with kf_restore in co-simulation, the short restore benches apply the logic's sequence from a source, and doc/recovery.md explains the sizing and what the pseudo-resistor alone would take (hours at ss_cold). The 200-sample mismatch run is in doc/mismatch.md, and the crossings of the supply and passive ranges in doc/crossings.md.

Open items, with their best figures, are listed in `signoff/pending`. The design notes in `doc/design_notes.md` record each failure met on the way, `doc/design_review.rst` the review findings and the rows that cover them, and `doc/attempts/` the four attempts on the pseudo-resistor's R.

## Running it

The sign-off tool `signoff` must be on the PATH, with ngspice, OpenVAF, Magic, Netgen, Icarus Verilog, yosys with read_slang, OpenROAD with its flow scripts under `$FLOW_HOME`, KLayout, and the SKY130 PDK under `$PDK_ROOT`. Only a `SIGNOFF PASS` from `signoff run` means signed off. `SIGNOFF OPEN` means that everything still failing is on the pending list.

| command | what it does |
|---|---|
| `make` | installs the Python packages it needs into a virtual environment under `build/venv`, draws kf_core, runs every bench at tt and prints the results table |
| `make test` | installs the same, draws kf_core, runs the pytest tests, then `signoff run` on each configuration in `signoff/` |

`bash .ci/run` is the CI job. It installs what is missing (python3-venv among it, since a Debian system Python refuses pip), calls `make test`, and prints `signoff/pending`. A whole run on a clean clone took 17 min 11 s on 8 cores (2026-12-25, with nothing else running), ending SIGNOFF PASS for kf_core and SIGNOFF OPEN for kurvefront. Its longest parts are the co-simulated restore (about 400 s a corner), the planted faults (318 s) and lowtone (160 to 190 s a corner); every bench stays under a third of its time cap.

Outside CI:

| command | what it does |
|---|---|
| `make crossings` | the benches at the supply and passive crossings and the skew corners (sf and fs, cold and hot) of `crossings/kurvefront.toml` (doc/crossings.md) |
| `make mismatch` | the reject bench with 200 fixed-seed samples at tt, summarised by `benches/mismatch.py` (doc/mismatch.md) |
| `make recovery` | the return of the summing nodes after a start at vdd with restore low, up to 1e5 s, from `long/kurvefront.toml` (doc/recovery.md) |
| `make layout-plot` | redraws `doc/kf_core_layout.png` from the GDS |
| `make records` | the long records on the Verilog-A model at the three corners, and one beat against the transistors, from `long/kurvefront.toml` (doc/records.md) |
| `make datasheet` | `make records`, fresh ac, noise, model and reject runs, and the datasheet's plots drawn from them by `doc/plots.py` |

## Blocks

| cell | file | contents |
|---|---|---|
| kf_stage1 | `cells/kf_stage1.spice` | lvt input pair (4 instances a side), tail, CM steering pair, 20 um NMOS loads split between vbn (W 3 um) and cmfb (W 24 um) |
| kf_stage2 | `cells/kf_stage2.spice` | NMOS common-source stages, PMOS current sources, 4 pF Miller capacitors with nulling resistors |
| kf_cmfb | `cells/kf_cmfb.spice` | two degenerated lvt pairs comparing each output with vcm, summed into a W 32 um cmfb diode |
| kf_pseudores | `cells/kf_pseudores.spice` | one diode-connected pfet_01v8 (W 0.42 um, L 1 um) in an n-well on the output, and across it the restore device, a pfet_01v8_lvt (W 0.42 um, L 11 um) sharing its sum-side strip |
| kf_bias | `cells/kf_bias.spice` | beta multiplier with N = 8 in weak inversion, the ratioed pair's bulks on their sources (p-well over deep n-well), a res_high_po resistor, start-up latch, vbp and vbn with decoupling |
| kf_ota | `cells/kf_ota.spice` | stage 1, stage 2 and CMFB |
| kf_core | `cells/kf_core.spice` | kf_ota and the two pseudo-resistors with their restore devices; the drawn cell |
| kf_satdet | `cells/kf_satdet.spice` | vcm divider (four 2 MOhm units), a low-side detector on each output at vcm/4, the summing-node CM window at 3vcm/4 and 5vcm/4 (a comparator and a degenerated difference-difference comparator), their NAND with hysteresis, a hold that keeps sat high 2.2 to 2.6 ms after the last detection at the sign-off corners (1 nA from vbp into 3.6 pF of MIM), and the logic-level input buffer for restore |
| kf_channel | `cells/kf_channel.spice` | kf_core, kf_satdet and kf_capnet: Cin (50 units of 30 um x 30 um), Cf (1 unit) and their wire estimates |
| kurvefront | `cells/kurvefront.spice` | kf_bias and one kf_channel |
| kf_restore | `rtl/kf_restore.sv` | restore logic on the 32.768 kHz clock, one restore line and one sat input per channel: restore held from reset until each channel's sat has been low for 5 ms (40 ms at most), automatic restores of 5 ms after 1 ms of sat with a 2 ms hold-off, and a request that restores every channel; 329 sky130hd cells, 3664.8 um2 in the stock OpenROAD flow |
| kurvefront_va | `model/kurvefront.va` | the channel as equations (Verilog-A) with its restore input, fitted per corner by `model/fit.py` from the block decks in `model/decks/` |

### Ports

| port | direction | level | notes |
|---|---|---|---|
| inp, inn | input | AC coupled | electrodes, 91 pF each |
| outp, outn | output | 0.6 V common mode | ADC, 5 pF each |
| vcm | input | 0.6 V | output common-mode reference, drives CMFB gates and kf_satdet's 8 MOhm divider (0.075 uA at tt) |
| restore | input | logic, vdd | high connects each summing node to its output through the restore device |
| sat | output | logic, vdd | rises within 30 us once an output is below vcm/4 or the summing-node CM is outside 3vcm/4 to 5vcm/4 (about 25 mV of hysteresis), and stays high until these conditions have been gone for 2.2 to 2.6 ms at the sign-off corners; logic may rely on 1.3 ms, the lower limit of satdet_hold |
| vdd | supply | 1.62 to 1.98 V | shared with the digital core |
| vss | ground | 0 V | |

## Layout

`layout/kf_core.py` draws kf_core with klayout.db from the kit's layers into `build/gds/kf_core.gds`, and `signoff run signoff/kf_core.toml` checks it: DRC clean in the kit's KLayout deck and in Magic's full rules, LVS matched, 26,562 um2 against 40,000, and the planted fault (one input-pair instance wired to the other side's drain) refused by LVS. The input pair is two rows, ABBABAAB over BAABABBA, with a dummy at each end of each row, in one n-well on the tail net with the steering pair. The tail has its own n-well on vdd, and the mirror row has a dummy at each end. A vss p-tap ring surrounds the pair's well and each pseudo-resistor's well, and its lower side separates the pair's well from the mirror row's. The halves are mirrored about a vertical axis, down to the d1 trunks, the drain buses and the Miller capacitors' met4 strips. The loads and the CMFB diode are stacks of one W = 4 um unit, and each CMFB pair has its 125 kOhm resistor beside it. Each pseudo-resistor is one diffusion on its fb well: the element's gate, one 0.415 um sum strip, and the lvt restore gate, so the summing node has one junction. Both restore gates are on one line along the top. Every coordinate is built from the drawing rules and the boxes that the drawing functions return. The probed inner nets (the stage-1 tail and the CMFB half-tail sources) are labelled on metal in the top cell. The core on its own, biased by the bench at kf_bias's branch currents of each corner, is held by the core bench in `signoff/kf_core.toml` on the extracted netlist.

### Pin plan

The cell is 180.28 um wide and 147.34 um high. x = 0 is the axis of symmetry and y = 0 the vbn rail, and every pin is a label on metal that reaches its edge. The west runs continue to the east edge unlabelled, so that both halves cross the same wires.

| pin | edge | layer | position (um) | faces |
|---|---|---|---|---|
| fbp, fbn | north | met3, 0.5 wide | x = -59.35, 59.35 | capacitor array (Cf, output side) |
| sumn, sump | north | met3, 0.5 wide | x = -46.98, 46.98 | capacitor array |
| sensep, sensen | south | met3, 0.5 wide | x = -77.84, 77.84 | ADC |
| oap, oan | south | met3, 0.5 wide | x = -46.60, 46.60 | ADC |
| vbn | west | met2, 0.4 wide | y = 0.00 | bias |
| vcm | west | met2, 0.4 wide | y = 1.00 | bias |
| vss | west | met2, 0.6 wide | y = 2.00 | supply |
| vdd | west | met2, 0.8 wide | y = 61.74 | supply |
| vbp | west | met2, 0.4 wide | y = 62.74 | bias |
| restore_gate | west | met2, 0.4 wide | y = 146.89 | kf_satdet's restore buffer |

![kf_core layout](doc/kf_core_layout.png)

## Benches

Every bench feeds each electrode through 51 kOhm in parallel with 47 nF, the reference through 10 kOhm, and loads each output with 5 pF. restore is driven through 1 kOhm from a source, held low except in the restore benches, which apply the sequence of the restore logic with 100 ns edges. Each run uses one ngspice thread.

| bench | analysis | figures |
|---|---|---|
| ac | .ac, 0.1 mHz to 10 MHz | gain_db, f3db_khz, fhp_hz, zin_50hz_mohm |
| noise | .noise, 1 to 250 Hz | vin_uvrms (root sum of squares), noise_sim_uvrms, pseudo_est_uvrms (estimate) |
| dc | 2 ms idle transient, kf_core instantiated in the deck | idd_ua, tail_vsd_mv, vocm_mv, dda_vsd_mv, vsum_mv |
| tran | 25 ms transient with offset, mains CM and supply ripple | gain_db, phase_deg (`benches/measure.py`) |
| swing | 25 ms transient at +-0.25 V per output | vocm_mv, swing_mv (`benches/measure.py`) |
| loop | Tian's method at the core's outputs, with restore low and then held high | pm_dm_deg, pm_cm_deg, pm_restore_deg, unity-gain frequencies |
| reject | operating point and .ac on the supply and the input CM, 20 mismatch samples | psrr_db, vdd_atten_1mhz_db, cmrr_db, vocm_mismatch_mv, vout_offset_mv |
| startup | kf_bias from 0 V with 10 us and 10 ms ramps | on_ratio |
| bias | operating point of kf_bias with a weak-inversion replica | i_ref_ua, ir_ratio, n_device, n_weak, ic_max |
| recover | 5 ms from outputs and summing nodes at vdd | vocm_mv, vsum_end_mv |
| pseudores | DC on one kf_pseudores | r_tohm, r_pos_tohm and r_neg_tohm (at +-0.25 V), sum_drop_mv |
| step | 4 mV differential step with a 1 us edge | overshoot_pct, settle_us, step_mv (`benches/measure.py`) |
| lowtone | 5 Hz tone at +-0.25 V per output and at 2 mVpp, 40 s of settling at a 1 ms step, the last 0.4 s resampled by a cubic spline | gain_small_db, gain_full_db, gain_delta_db, thd_pct (`benches/measure.py`) |
| satdet | kf_satdet with kf_bias: a .ac at idle, then a 65 ms transient in which each output and the summing-node CM ramp through their thresholds and back, then step out of the window and on to a rail, and outp makes a 25 us excursion to 0 V | low_trip_mv, cm_low_mv, cm_high_mv and their release points, response_us, hold_ms, idd_ua, vcm_ua, sum_cap_ff |
| restore_step | two channels, a +0.3 V and a -0.3 V step of one electrode's offset at 1 ms with a 10 us edge; a first run finds when sat rises, the second applies the restore 1 ms later for 5 ms; 60 ms | t_return_ms (until the restore has ended and the output stays within 5 mV), release_mv, sat_rise_ms, sat_fall_ms (`benches/measure.py`) |
| restore_powerup, restore_powerup_slow | power-up from 0 V in 10 us and in 10 ms with a 300 mV electrode offset and restore held from power-on; a first run finds when sat falls, the second releases the restore 5 ms later (40 ms after 1.62 V at the latest, and at 40 ms when sat never falls); 70 ms | t_amplify_ms (1 ms windows with the gain and the summing-node CM in range), t_release_ms, sat_rise_ms, sat_fall_ms (`benches/measure.py`) |
| restore_recover | the recover start, restore 1 ms after sat rises for 5 ms | t_recover_ms, t_release_ms, sat_rise_ms, sat_fall_ms (`benches/measure.py`) |
| restore_cosim | command `benches/restore_cosim.py`: the channel with kf_restore in ngspice's d_cosim (Icarus), power-up from 0 V with rst_n from a 2 ms power-on delay and the clock starting at 3 ms, a request, a -0.3 V and a +0.3 V electrode step with 10 us edges, and the recover start | t_amplify_ms, t_return_ms of each step, t_recover_ms, recover_t_release_ms, restore_held_before_clock, request_delay_ms, cpu_s |
| logic_tb | command `benches/logic/testbench.sh`: Icarus testbench of kf_restore around a model of each channel's saturation, with small counts and with the product counts | failed_checks |
| logic_reset | command `benches/logic/reset_test.sh`: random resets with the clock running and stopped, inputs unknown in reset, on the RTL and on a netlist from yosys | unknown_outputs |
| logic_flow | command `flow/run.sh`: the stock OpenROAD flow for sky130hd on kf_restore, then each corner timed in its own session | violations, setup and hold slack at the slow and fast corners, cell_count, area_um2 |
| core | kf_core alone, biased by the bench (`signoff/kf_core.toml`) | vocm_mv, tail_vsd_mv, vsum_mv |
| model | command `model/bench.py`: capacitor network, open-loop core (.ac, DC sweep, .noise), one pseudo-resistor's I-V to +-(vdd + 0.2) V and its restore device on and off over the output and summing-node levels, fit, then the compiled model and the transistor channel | gain_db, gain_err_db, fhp_hz, fhp_err_pct, f3db_khz, vin_uvrms, the fitted parameters |
| recover_long | the recover start for 1e5 s (`long/kurvefront.toml`) | times at which the summing nodes pass vbn, 700, 650 and 620 mV |
| ecg, subhertz, offset_step | command `model/records.py` on the fitted model (`long/kurvefront.toml`) | error of a 10 s ECG record against the input through the fitted gain and corner, with the impulse test; gain from 1 uHz to 100 Hz; return after a 0.3 V electrode step with the restore sequence, and on the transistors at ff_hot |
| ecg_short | command `model/records.py short`, in CI at every corner: one 0.5 s beat on the model and on the transistors | agree_rms_uv, agree_rms_pct |
| impulse | deck `model/decks/impulse.sp` with `model/impulse.py`: a 3 mV, 100 ms pulse, 1.5 s on the transistors, from a generator and through the electrodes | disp_uv, slope_uv_s, electrode_disp_uv, electrode_slope_uv_s |

The noise bench replaces each pseudo-resistor by a noiseless resistor of its measured R and wires the channel from kf_ota's schematic, because ngspice's adjoint noise solve fails with the off pseudo-resistor device in the circuit. The reason and the check behind it are in the design notes.
