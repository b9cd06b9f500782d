# Recovery of the summing nodes

Each pseudo-resistor has a restore device across it: a pfet_01v8_lvt (W 0.42 um, L 11 um) that shares the element's sum-side diffusion in its fb well, so it adds no junction to the summing node. Its gate is restore_gate, which kf_satdet drives from the channel's logic-level restore input. With restore high the device connects each summing node to its output through a few megaohms, and the summing nodes are back from any stuck state within a millisecond or two of the restore's start. The channel amplifies again once the restore ends. With restore low it is off and the channel is the pseudo-resistor channel of the rows, with its sub-hertz high-pass corner.

kf_restore drives restore from sat on the 32.768 kHz clock. After a step or a start at vdd the sequence is sat rising, a detection delay of 1 ms (33 cycles), and a restore of 5 ms. At power-up the restore is held from power-on until sat has been low for 5 ms, and for at most 40 ms after the reset is released. kf_satdet holds sat for 2.2 to 2.6 ms after its inputs return at the sign-off corners, so that a short saturation is still seen. The restore_cosim run holds the channel with kf_restore in co-simulation; the short restore benches apply the same sequence from a source. The figures below are from the full `signoff run signoff/kurvefront.toml` of 2026-12-25 on the extracted core.

| row | figure | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| restore_return | released and back within 5 mV of the output before a -0.3 V and a +0.3 V step of one electrode's offset with a 10 us edge, with kf_restore | at most 50 ms | 6.06 to 6.08 ms | 6.06 to 6.08 ms | 6.06 to 6.08 ms |
| restore_powerup | amplifying after the supply reaches 1.62 V, 10 us ramp, rst_n after 2 ms and the clock after 3 ms, with kf_restore | at most 50 ms | 14 ms | 40 ms | 12 ms |
| restore_recover | summing-node CM below 650 mV after a start at vdd, with kf_restore | at most 50 ms | 0.39 ms | 1.63 ms | 0.07 ms |
| restore_step_return | the same steps, sequence from a source | at most 50 ms | 6.015 ms | 6.013 to 6.015 ms | 6.014 ms |
| restore_release | output step when the restore is released | at most 5 mV | 0.60 mV | 0.71 mV | 0.48 mV |
| restore_bench_powerup, restore_powerup_slow | amplifying after power-up with 10 us and 10 ms ramps, sequence from a source | at most 50 ms | 14, 8 ms | 40, 37 ms | 12, 9 ms |
| restore_bench_recover | the recover start, sequence from a source | at most 50 ms | 1.39 ms | 2.62 ms | 1.07 ms |
| restore_pm | phase margin with the restore held high, DM and CM loops | at least 45 deg | 62.1 deg | 66.4 deg | 52.2 deg |

The output is back within its band 40 to 170 us after the restore starts, 1 ms after sat rises, but the restore pins it there, so each return is counted to the restore's release: the channel is blanked for T_DETECT plus T_RESTORE, about 6 ms, and the return figures are that blanking. In co-simulation the release falls on an edge of the 32.768 kHz clock, and the synchroniser and the clock's phase at the step add 0.06 to 0.08 ms to the 6.0 ms, so the two steps read 6.0627 and 6.0847 ms at each corner; with the sequence from a source they read 6.013 to 6.016 ms. At power-up the time is set by the restore device's current at ss_cold, where it must lift each summing node from 0 V to above kf_satdet's lower trip (about 445 mV) before sat falls, and then the hold and the clear delay pass.

## Sizing the restore device

Three limits set the one size.

- Charge. At power-up a summing node starts at 0 V and must reach the 0.6 V output level, so it moves (Cin + Cf) x 0.52 V = 48.5 pC at ss_cold, where Cin is 102 pF. With fb at the output level and sum near 0 V the device sees Vsg = 0.6 V, and at ss_cold L 11 carries about 1.4 nA there, so the node needs about 30 ms, within the 50 ms of restore_powerup with the sat hold and the 5 ms clear delay. At sf, -20 C, 1.62 V, a skew corner of `make crossings`, the lvt threshold is another 59 mV higher, the device carries about 0.5 nA, and the summing nodes reach only 234 mV by the 40 ms limit of the power-up restore, so the channel never amplifies there (doc/crossings.md).
- Stability. With restore high the feedback network is Cf in parallel with the device's channel resistance R_on. The feedback factor rises towards 1 below 1/(2 pi R_on (Cin + Cf)) and returns to Cf/(Cin + Cf) above 1/(2 pi R_on Cf). Between the two the loop gain falls at 40 dB a decade, so the crossing must lie above 1/(2 pi R_on Cf). At ff_hot R_on with sum at the output is 1.7 MOhm (model bench), which puts that frequency at 58 kHz, near the 52 kHz crossing of the differential loop, so restore_pm is lowest there.
- Off state. Held off, the device leaks across the element. Its gate at vdd and its source sharing the element's strip leave R at 0 V set by the junction, 94.6 TOhm at tt and 0.29 TOhm at ff_hot (pseudores bench).

A shorter device gives more current at ss_cold and less phase margin at ff_hot, since both follow W/L. L 8 gave 46 deg at ff_hot and L 16 did not bring the summing nodes up in 40 ms at ss_cold (design notes, "A restore device too weak for power-up at ss_cold").

## The pseudo-resistor alone

Without a restore, the return is through the pseudo-resistor alone. `make recovery` runs the recover start (both outputs and both summing nodes at vdd) for 1e5 s with restore low. The figures below are from that target, run on 2026-12-25 before the restore device was added, on the extracted core of that time. It was not rerun since.

| summing-node CM falls below | tt | ss_cold | ff_hot |
|---|---|---|---|
| vbn (pair takes the tail again) | 2.7 s | 2492 s | 1.3 us |
| 700 mV | 285 s | 46611 s | 1.4 us |
| 650 mV | 1375 s | not in 1e5 s | 0.32 s |
| 620 mV | 4250 s | not in 1e5 s | 7.4 s |
| level after 1e5 s | 601 mV | 658 mV | 601 mV |

The last part of any return through the element is small-signal. Once the voltage across it is a few n UT, it discharges Cf with the time constant R Cf, and R Cf = 1/(2 pi f_hp) is the high-pass corner itself. With the fitted values of the model bench in the same full run, R Cf is 165 s at tt, 1020 s at ss_cold and 0.47 s at ff_hot. R is the leakage of one junction and spreads about 1700 times from ff_hot (0.29 TOhm) to ss_cold (497 TOhm). A corner of at most 1 Hz at ff_hot needs R Cf of at least 0.16 s there, and the same element then gives hundreds of seconds when cold. A faster return at one corner would cost the corner limit at another, which is why the return is made by a device switched in for it, and out again for the measurement.
