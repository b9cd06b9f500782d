# Mismatch, 200 samples

The reject bench runs 20 fixed-seed mismatch samples in CI. Outside CI, `make mismatch` runs the same bench with 200 fixed-seed samples at tt on the extracted core, and `benches/mismatch.py` reads every sample's log. The figures below are from that target, run on 2026-12-25 with the committed design.

| figure | worst | mean | sigma | lowest | highest |
|---|---|---|---|---|---|
| input-referred PSRR at 1 kHz (dB) | 91.5 | 105.6 | 8.2 | 91.5 | 136.9 |
| supply to differential output at 1 MHz, as attenuation (dB) | 56.0 | 70.8 | 6.8 | 56.0 | 95.3 |
| CMRR at 50 Hz (dB) | 62.7 | 79.8 | 9.8 | 62.7 | 146.8 |
| output common mode at idle (mV) | 624.0 | 603.4 | 7.5 | 584.9 | 624.0 |
| differential output offset (mV) | -0.99 | 0.00 | 0.40 | -0.99 | 0.94 |

The worst PSRR, supply attenuation and CMRR are the lowest samples. The worst output common mode is the one farthest from 600 mV, and the worst offset is the one of largest magnitude.

- Every sample meets psrr (at least 60 dB), supply_1mhz (at least 40 dB) and the stretch row cmrr (at least 55 dB).
- Five samples of 200 put the output common mode above 620 mV, the top of the project's vocm_mismatch range, so `make mismatch` ends with an error. The 20 samples that CI runs lie between 592 and 615 mV. This item stays in signoff/pending. The design notes record four attempts at more CM loop gain and DDA area, none of which narrowed the spread, so its cause is still to be found.
