# Long records on the model

Records too long for the transistor benches run on the Verilog-A model (model/kurvefront.va). Each bench of `long/kurvefront.toml` first fits the model from block simulations of the extracted kf_core and the kf_bias schematic at its own corner, exactly as the model bench of CI does, and then runs its record on the fitted model. `make records` runs all of them at tt, ss_cold and ff_hot. The figures below are from `make records` of 2026-12-25, and the plots are drawn from the same run by `make datasheet`.

## The model

The model is the channel written as its equations:

- Cin and Cf are capacitors with the values of the kit's MIM units at the corner, read from an .ac run of kf_capnet. The summing-node wire estimate is added to the OTA's input capacitance.
- The OTA is a differential gain with two poles and a zero, fitted to the open-loop .ac of the extracted core, with the pseudo-resistors setting its operating point as in the channel and Cf and the 5 pF ADC load on each output. Its input capacitance has a fixed part and a Miller part that follows the dominant pole, fitted to the input admittance of the same run.
- The differential output is limited to the swing of an open-loop DC sweep of the extracted core, +-1.80, +-1.62 and +-0.98 V at tt, ss_cold and ff_hot; at ff_hot the open-loop stage stops short of the rails. The output CM is vcm plus the CM offset of the same operating point while both outputs are inside the rails, and past a rail it moves with the other output, as the transistor stage does when the CMFB runs out.
- Each pseudo-resistor is the junction law I = Is (exp(Vj/(n UT)) - 1) in series with Rs, with a linear leak in parallel, fitted to a -1.2 V to +1.2 V sweep of one element inside the powered extracted core. The same element sets the high-pass corner, the conduction at large signals and the recovery.
- Noise is a white and a flicker source at the OTA input, fitted to .noise of the extracted core, and the shot noise of each junction's forward and reverse currents.
- There is no slew limit. The records below are slow, and the step record is dominated by seconds to hours of junction conduction.

Fitted values from the model bench in the same `make datasheet` (`signoff sim signoff/kurvefront.toml ac noise model --corner tt,ss_cold,ff_hot`):

| parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| Cin, Cf | 90.90 pF, 1.818 pF | 102.0 pF, 2.040 pF | 80.39 pF, 1.608 pF |
| DC gain, dominant pole, second pole | 85.94 dB, 102.3 Hz, 1.91 MHz | 85.43 dB, 78.8 Hz, 1.53 MHz | 83.83 dB, 180.3 Hz, 2.30 MHz |
| pseudo-resistor R at 0 V, fitted law and sweep | 49.9, 50.5 TOhm | 941, 977 TOhm | 0.1312, 0.1317 TOhm |
| junction ideality n | 1.33 | 1.39 | 1.35 |

The junction law follows the swept current within a factor of about 2 from -1.1 V to +1.2 V. Below -1.1 V the element's reverse current rises faster than the law's leak, up to 4 times the law at -1.2 V and tt.

## Agreement with the transistors

The model bench of CI compares the model's gain at 200 Hz with the transistor channel (extracted core) at each corner. The model row holds it within 0.2 dB, and the difference is 0.00007 to 0.00014 dB. The model's high-pass corner is within 5 % of the transistor channel's .ac at each corner (1.75 against 1.72 mHz at tt, 0.083 against 0.079 mHz at ss_cold, 0.754 against 0.746 Hz at ff_hot). Its noise from 1 to 250 Hz, pseudo-resistor shot noise included, is 2.71, 2.91 and 2.79 uVrms, against 2.71, 2.92 and 2.73 uVrms from the noise bench. At ff_hot the model reads higher because the shot noise of a junction with n = 1.35 is n times the thermal estimate 2kT/(pi^2 R Cin^2) that the noise bench adds.

The ecg_short bench runs one 0.5 s beat at 120 bpm on both the model and the transistor channel with the extracted core:

| corner | rms difference | peak difference | share of the 50 mV R wave |
|---|---|---|---|
| tt | 2.40 uV | 2.77 uV | 0.005 % |
| ss_cold | 0.09 uV | 0.51 uV | 0.0002 % |
| ff_hot | 25.4 uV | 46.2 uV | 0.05 % |

At tt most of the difference is a constant: the transistor channel's differential output sits about 2 uV below the model's at the start of the beat, from the OTA's own offset, which the model leaves out. What changes over the beat is under 1 uV.

![one beat on the model and the transistors](ecg_short.png)

## ECG record

The ecg bench drives a 10 s ECG-like record, built as a sum of Gaussian waves per beat after "A dynamical model for generating synthetic electrocardiogram signals" (McSharry, Clifford, Tarassenko and Smith, 2003), section II. The R wave is 1 mV and the rate rises from 60 to 120 bpm over 15 beats. It sits on a 300 mV electrode offset with 20 mVpp of 50 Hz common mode, through the electrode model of every bench. The error is the differential output less 50 times the ECG, after the first second.

| corner | rms error | peak error | rms error in % of the 50 mV R wave | output range |
|---|---|---|---|---|
| tt | 0.447 mV | 0.872 mV | 0.89 % | -11.4 to 49.8 mV |
| ss_cold | 0.055 mV | 0.216 mV | 0.11 % | -11.3 to 49.8 mV |
| ff_hot | 7.27 mV | 11.5 mV | 14.5 % | -19.2 to 44.0 mV |

- At tt and ss_cold the error is the gain's shortfall from 50 (33.93 against 33.98 dB) and a slow baseline shift from the mHz high-pass corner.
- At ff_hot the record fails as an ECG. The high-pass corner of 0.75 Hz meets its stretch limit of 1 Hz but differentiates the slow T and P waves, so the baseline dips by some 19 mV after every R wave. A diagnostic ECG wants a corner near 0.05 Hz, and only a pseudo-resistor with a higher R when hot (the pseudo_r row) gives it.
- The model has no mismatch, so the 50 Hz common mode does not reach its output. The reject bench holds the transistors' CMRR at 68.6 dB or more under mismatch (20 samples at tt).

![ECG record](ecg.png)

## Sub-hertz response

The subhertz bench sweeps the model from 1 uHz to 100 Hz.

| corner | high-pass corner | gain at 0.01 Hz | 0.1 Hz | 1 Hz | 10 Hz |
|---|---|---|---|---|---|
| tt | 1.75 mHz | 33.82 dB | 33.95 dB | 33.95 dB | 33.95 dB |
| ss_cold | 0.083 mHz | 33.95 dB | 33.95 dB | 33.95 dB | 33.95 dB |
| ff_hot | 0.751 Hz | -3.58 dB | 16.35 dB | 32.00 dB | 33.92 dB |

The corner moves by almost four decades over the corners, because R is the leakage of one junction, which roughly doubles every 7 C.

![sub-hertz response](subhertz.png)

## Electrode-offset step

The offset_step bench steps the offset of one electrode by +0.3 V and, in a second run, by -0.3 V with a 10 us edge. The output saturates at the model's limit, and the return time is the time after which the differential output stays within 5 mV (1 % of the 0.5 V differential full scale) of its value before the step. Each record is integrated with Gear's method, because the trapezoidal rule rang by 8 mV on the OTA's fast poles once the steps grew to seconds.

| corner | peak output | return after +0.3 V | return after -0.3 V |
|---|---|---|---|
| tt | +-1.79 V | 294 s | 6916 s |
| ss_cold | +-1.62 V | 7575 s | 10905 s |
| ff_hot | +-0.97 V | 0.71 s | 45.7 s |

- The channel takes from seconds when hot to three hours when cold to come back from a 300 mV electrode step, so an electrode that is moved or reconnected blinds it for that long. The -0.3 V step is the slower one, because the summing node that must recover is then held by the reverse current of its junction.
- This is the same R Cf product as the recovery from a start at vdd (doc/recovery.md), and is listed in signoff/pending with it. A fast-settle path across Cf, closed after a detected overload, is the fix.

![electrode-offset step](offset_step.png)
