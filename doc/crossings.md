# Crossing runs

The three sign-off corners tie slow silicon to cold and low supply, and fast silicon to hot and high supply, with resistors and capacitors at the same end as the transistors. Outside CI, `make crossings` runs the channel at eight more corners of `crossings/kurvefront.toml`, in two sets:

- Supply and passive crossings: ss and ff with the supply at the other end of its range, two of them also with resistors and capacitors at the end opposite to the transistors. Every bench runs there except reject (its rows are held at tt with mismatch) and the command benches (model, logic and co-simulation).
- Skew corners: sf and fs at both temperature ends, with the supply and the passives at the end that goes with the temperature (sf_cold and fs_cold at 1.62 V, -20 C, passives high; fs_hot and sf_hot at 1.98 V, 85 C, passives low). The detector, the restore benches, the loops, the swing and the dc bench run there.

Note that the kit's sf corner makes the PMOS devices slow and the NMOS devices fast (pfet_01v8_lvt threshold 149 mV higher in magnitude, against 90 mV at ss), and fs the reverse.

The figures below are from `make crossings` on 2026-12-25, with the extracted core (restore device at L 11) and kf_bias and kf_satdet as schematics. The target ends with an error, because pseudo_r and three skew figures miss (see the last section).

## Supply and passive crossings

| figure | ss, -20 C, 1.98 V, passives high | ff, 85 C, 1.62 V, passives low | ff, 85 C, 1.62 V, passives high | ss, -20 C, 1.98 V, passives low |
|---|---|---|---|---|
| gain at 200 Hz (ac) | 33.93 dB | 33.93 dB | 33.93 dB | 33.94 dB |
| upper -3 dB bandwidth | 30.0 kHz | 51.9 kHz | 31.6 kHz | 50.0 kHz |
| high-pass corner (ac) | 0.16 mHz | 0.33 Hz | 0.26 Hz | 0.20 mHz |
| input-referred noise | 2.86 uVrms | 2.63 uVrms | 2.80 uVrms | 2.65 uVrms |
| phase margin, DM and CM | 89.2, 67.1 deg | 88.8, 61.6 deg | 89.2, 68.4 deg | 88.8, 60.0 deg |
| phase margin with restore held high, DM and CM | 67.2 to 82.7 deg | 51.5 to 61.9 deg | 47.0 to 68.7 deg | 60.1 to 83.8 deg |
| supply current | 14.8 uA | 25.7 uA | 19.2 uA | 19.8 uA |
| tail source-drain voltage | 810 mV | 792 mV | 809 mV | 796 mV |
| output CM at idle | 600 mV | 600 mV | 601 mV | 600 mV |
| CMFB half-tail source-drain voltage | 738 mV | 709 mV | 728 mV | 723 mV |
| output CM at +-0.25 V swing | 600 to 610 mV | 596 to 600 mV | 599 to 601 mV | 600 to 608 mV |
| output CM 5 ms after a start at vdd | 601 mV | 601 mV | 602 mV | 601 mV |
| summing-node CM at idle | 600 mV | 600 mV | 601 mV | 600 mV |
| 200 Hz gain in the full transient | 33.95 dB | 33.94 dB | 33.94 dB | 33.95 dB |
| bias start-up on ratio | 1.00 | 1.00 | 1.00 | 1.00 |
| reference current | 0.77 uA | 1.34 uA | 1.00 uA | 1.03 uA |
| inversion coefficient of the ratioed pair | 0.066 | 0.061 | 0.053 | 0.077 |
| step overshoot, 1 % settling | 0.0 %, 24.5 us | 0.0 %, 14.2 us | 0.0 %, 23.3 us | 0.0 %, 14.7 us |
| 5 Hz full-swing gain less small-signal gain, after 40 s of a steady tone | -0.000 dB | -0.092 dB | -0.078 dB | -0.000 dB |
| 5 Hz THD at +-0.25 V per output, after 40 s of a steady tone | 0.001 % | 0.43 % | 0.37 % | 0.002 % |
| pseudo-resistor R at 0 V | 497 TOhm | 0.292 TOhm | 0.292 TOhm | 497 TOhm |
| return after a +-0.3 V electrode step, to the release | 6.01 ms | 6.01 ms | 6.02 ms | 6.01 ms |
| output step at the release | 0.53 to 0.70 mV | 0.39 to 0.48 mV | 0.49 to 0.61 mV | 0.42 to 0.55 mV |
| amplifying after power-up, 10 us and 10 ms ramps | 41, 39 ms | 12, 10 ms | 12, 10 ms | 33, 32 ms |
| summing-node CM below 650 mV after a start at vdd | 2.52 ms | 1.13 ms | 1.18 ms | 2.18 ms |

Every row of the specification and of the project holds at these four crossings except pseudo_r, which misses when hot as it does at ff_hot and is out of reach. The restore phase margin is lowest with fast silicon, 1.62 V and high passives (47.0 deg against at least 45), and the power-up is slowest with slow silicon at 1.98 V and high passives (41 ms against at most 50). With passives low against slow silicon the CM loop has its lowest margin, 60.0 deg.

## Skew corners

| figure | sf, -20 C, 1.62 V | fs, 85 C, 1.98 V | fs, -20 C, 1.62 V | sf, 85 C, 1.98 V |
|---|---|---|---|---|
| phase margin, DM and CM | 89.1, 66.8 deg | 89.0, 62.1 deg | 89.1, 67.0 deg | 88.7, 61.3 deg |
| phase margin with restore held high, DM and CM | 66.8 to 86.1 deg | 51.8 to 62.4 deg | 50.2 to 67.2 deg | 61.5 to 72.2 deg |
| supply current | 14.0 uA | 26.8 uA | 14.0 uA | 26.9 uA |
| tail source-drain voltage | 400 mV | 1208 mV | 674 mV | 933 mV |
| output CM at idle | 600 mV | 599 mV | 602 mV | 599 mV |
| CMFB half-tail source-drain voltage | 327 mV | 1124 mV | 605 mV | 847 mV |
| output CM at +-0.25 V swing | 600 to 611 mV | 561 to 599 mV, missed | 602 to 612 mV | 599 to 600 mV |
| summing-node CM at idle | 600 mV | 599 mV | 602 mV | 599 mV |
| return after a +-0.3 V electrode step, to the release | 6.02 ms | 6.01 ms | 6.01 ms | 6.02 ms |
| output step at the release | 0.55 to 0.71 mV | 0.39 to 0.48 mV | 0.51 to 0.70 mV | 0.39 to 0.47 mV |
| amplifying after power-up, 10 us and 10 ms ramps | never within the record (read as its end, 69.99 and 60.01 ms), missed | 12, 9 ms | 13, 10 ms | 15, 12 ms |
| summing-node CM below 650 mV after a start at vdd | 4.01 ms | 1.02 ms | 1.39 ms | 1.32 ms |
| low-side trip of each output (satdet) | 148.4 mV | 151.0 mV | 148.7 mV | 151.2 mV |
| lower trip of the summing-node CM flag | 445.1 mV | never trips, missed | 442.9 mV | 447.8 mV |
| upper trip of the summing-node CM flag | 760.3 mV | 771.2 mV | 760.9 mV | 756.3 mV |
| sat response, worst | 28.7 us | no value | 23.7 us | 30.7 us |
| sat hold | 2.57 to 2.71 ms | no value | 2.40 to 2.49 ms | 2.49 to 2.51 ms |
| kf_satdet supply current, current from vcm | 0.094, 0.068 uA | 0.149, 0.085 uA | 0.104, 0.068 uA | 0.141, 0.085 uA |

The restore returns both steps and the recover start at all four skew corners, and both loops keep their margins (restore held high: 50.2 deg at fs_cold, against at least 45). Three figures miss.

## Failures at the crossings

- pseudo_r, 0.292 TOhm with the ff devices hot (at least 1.15). It is the same junction as at ff_hot and is listed as out of reach in `signoff/pending`.
- Power-up at sf, -20 C, 1.62 V: the channel never amplifies after either ramp. sat stays high, so the restore is held to its 40 ms limit, and the summing nodes reach only 234 mV by then (10 us ramp; 58 mV after 5 ms). The restore device (pfet_01v8_lvt, W 0.42 um, L 11 um) is the only path that lifts the summing-node CM from 0 V, with its source on the output at 0.6 V and its gate at vss. At ss_cold its 1.4 nA lift the 48.5 pC of a summing node in about 30 ms. The sf corner raises its threshold by another 59 mV over ss, and it carries about 0.5 nA, so the same lift needs over 100 ms. A shorter device would lower restore_pm at fs and ff when hot (50.2 to 52 deg there now), so the fix is a change of the restore path and is listed in `signoff/pending` until then.
- Output CM at full swing at fs, 85 C, 1.98 V: 560.6 mV on the extracted core (570.0 mV on the schematic), against 580 to 620 mV. The output CM dips at each peak, while cmfb does not move. With the low output at 0.325 V the source of its CMFB sense device sits at 0.690 V and its drain, cmfb, at 0.634 V, so the device has 56 mV across it and leaves saturation, and the DDA's transfer is no longer odd. The CM loop holds the DDA's output current constant, and the output CM moves to where that asymmetric transfer balances. Two schematic trials, not adopted: sense devices of W 6 um in place of 20 um gave 581 mV at fs_hot, but they would spread the output CM under mismatch 1.8 times; the cmfb loads and diode twice as wide gave 591 mV at fs_hot and 624 mV at fs, -20 C (621 mV before the change). It is listed in `signoff/pending`.
- The lower summing-node CM edge of kf_satdet never trips at fs, 85 C, 1.98 V, so the satdet bench ends with an error there and gives none of its rows. The lower detector's tail sits 9 mV above its sense diode, so its inputs never take the tail. This is the detector's known headroom fault, mended with the detector's next revision, and listed in `signoff/pending`.
