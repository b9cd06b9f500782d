# Recovery of the summing nodes

The recover bench starts the channel with both outputs and both summing nodes at vdd, the state that a large CM step at the electrodes leaves behind. Within 5 ms the CMFB returns the output CM to 601 to 604 mV at every corner, and the recover row holds that. The summing nodes come back much more slowly, only through the forward junction of each pseudo-resistor. Until they fall below vbn, the CM steering pair holds the tail and the channel does not amplify.

`make recovery` runs the same start for 1e5 s (about 28 hours) at the three corners on the extracted core and prints the last time the summing-node CM crosses each level. The figures below are from that target, run on 2026-12-25. The earlier design, with the 0.4 pF capacitor unit and a two-element pseudo-resistor, ran the same deck on its schematic for comparison.

| summing-node CM falls below | tt | ss_cold | ff_hot | tt, 0.4 pF unit | ss_cold, 0.4 pF unit | ff_hot, 0.4 pF unit |
|---|---|---|---|---|---|---|
| vbn (pair takes the tail again) | 2.7 s | 2492 s | 1.3 us | 1.8 s | 593 s | 1.2 us |
| 700 mV | 285 s | 46611 s | 1.4 us | 76 s | 10839 s | 0.5 us |
| 650 mV | 1375 s | not in 1e5 s | 0.32 s | 360 s | 25834 s | 1.1 us |
| 620 mV | 4250 s | not in 1e5 s | 7.4 s | 1122 s | 46749 s | 1.8 us |
| level after 1e5 s | 601 mV | 658 mV | 601 mV | 602 mV | 602 mV | 603 mV |

- The recovery is slower than before by about the ratio of the capacitances. Recovery and the high-pass corner share the product R·C, so the larger unit that brought the corner under 1 Hz also lengthens the recovery. This is listed in signoff/pending.
- When hot, the channel of the diode-connected element carries the summing nodes down to 700 mV within microseconds, and the approach to the final 601 mV takes seconds (650 mV after 0.32 s).
- Cold, the junction's current is tiny, and the channel is ready to amplify only after about 42 minutes. A fast-settle path across Cf at power-up is the fix and comes after the specification stands.

## Why no sizing of this element brings it back

The last part of any return is small-signal: once the voltage across the pseudo-resistor is a few n·UT, it discharges Cf with the time constant R·Cf, and R·Cf = 1/(2π f_hp) is the high-pass corner itself. With the fitted values of the model bench of 2026-12-25 (`make datasheet`), R·Cf is 91 s at tt, 1920 s at ss_cold and 0.21 s at ff_hot. The +0.3 V electrode step of `make records`, which leaves the junction forward biased, comes back within 1 % of full scale after 3.2, 3.9 and 3.4 of these time constants. The -0.3 V step leaves it reverse biased, so the return is held to the junction's reverse current and takes 76, 5.7 and 216 time constants.

R is the leakage of one junction, and it spreads 7500 times from ff_hot (0.131 TOhm) to ss_cold (978 TOhm). A corner of at most 1 Hz at ff_hot needs R·Cf of at least 0.16 s there, which is at least 1200 s at ss_cold. A faster return at one corner therefore costs the corner limit at another, and the four pseudo-resistor arrangements of doc/attempts/ each moved both together: the 0.4 pF unit returned to 620 mV in 1122 s at tt (table above, with a two-element pseudo-resistor), and the same unit with the present element put the corner at 2.99 Hz at ff_hot (attempt 4). Only a path that is switched in for the return, and out again for the measurement, separates the two.
