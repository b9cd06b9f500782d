# Crossing runs

The three sign-off corners tie slow silicon to cold and low supply, and fast silicon to hot and high supply. We also run the shortest benches with the supply at the other end of its range, outside CI, with `make crossings`. The figures below are from that target on 2026-12-25, on the schematic.

| figure | ss, -20 C, 1.98 V | ff, 85 C, 1.62 V |
|---|---|---|
| gain at 200 Hz (ac) | 33.94 dB | 33.93 dB |
| upper -3 dB bandwidth | 27.3 kHz | 44.3 kHz |
| input-referred noise | 3.35 uVrms | 5.57 uVrms |
| phase margin, DM and CM | 89.6, 79.5 deg | 89.3, 75.8 deg |
| tail source-drain voltage | 809 mV | 789 mV |
| output CM at idle | 600 mV | 603 mV |
| CMFB half-tail source-drain voltage | 737 mV | 705 mV |
| output CM at +-0.25 V swing | 600 to 602 mV | 588 to 603 mV |
| output CM after a start at vdd | 602 mV | 604 mV |
| 200 Hz gain in the full transient | 33.95 dB | 33.93 dB |
| bias start-up on ratio | 1.00 | 1.00 |

Every row of the specification and of the project holds at both crossings. Passives at the opposite end (resistors and capacitors high against ff, low against ss) have not been run. The sign-off corners tie res and cap to the process, and `signoff sim --at` sets deck parameters rather than the kit's resistor and capacitor corners, so this crossing needs corners of its own.
