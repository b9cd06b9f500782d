# Long records on the model

Records too long for the transistor benches run on the Verilog-A model (model/kurvefront.va). Each bench of `long/kurvefront.toml` first fits the model from block simulations of kf_core and the kf_bias schematic at its own corner, exactly as the model bench of CI does, and then runs its record on the fitted model. `make records` runs all of them at tt, ss_cold and ff_hot.

The figures below come from three runs of 2026-12-25 on the extracted kf_core with its restore devices (L 11), kf_bias and kf_satdet as schematics:

| run | command |
|---|---|
| records | `make records JOBS=4`, which runs `signoff sim long/kurvefront.toml ecg subhertz offset_step ecg_short --corner tt,ss_cold,ff_hot --out build/signoff/records` |
| corners | `signoff sim signoff/kurvefront.toml model ecg_short impulse pseudores ac noise dc satdet --corner tt,ss_cold,ff_hot` |
| offset step | `signoff sim long/kurvefront.toml offset_step --corner tt,ss_cold,ff_hot`, after the return was counted to the restore's release |

The full `signoff run` of the same day gives the same figures for the benches it shares with these runs. The plots are drawn by `make datasheet` and name their own run.

## The model

The model is the channel written as its equations:

- Cin and Cf are capacitors with the values of the kit's MIM units at the corner, read from an .ac run of kf_capnet. The summing-node wire estimate is added to the OTA's input capacitance.
- The OTA is a differential gain with two poles and a zero, fitted to the open-loop .ac of the core, with the pseudo-resistors setting its operating point as in the channel and Cf and the 5 pF ADC load on each output. Its input capacitance has a fixed part and a Miller part that follows the dominant pole, fitted to the input admittance of the same run.
- The differential output is limited to the swing of an open-loop DC sweep of the core, +-1.80, +-1.62 and +-1.00 V at tt, ss_cold and ff_hot. The output CM is vcm plus the CM offset of the same operating point while both outputs are inside the rails, and past a rail it moves with the other output.
- Each pseudo-resistor is the junction law I = Is (exp(Vj/(n UT)) - 1) in series with Rs, with a linear leak and a reverse conduction irev (exp(-V/vrev) - 1) in parallel. The law is fitted to a sweep of one element inside the powered core from -(vdd + 0.2) to +(vdd + 0.2) V with restore_gate at vdd, so the off restore device's leakage is part of it.
- The restore device is an EKV channel with its gate at vss and its well on the output, whose specific current grows as exp(thr Vout). It is fitted to the difference of two sweeps of one element, restore_gate low and high, over summing-node levels from -0.2 V to vdd + 0.2 V and output levels from 0 to vdd. A logistic of V(restore) about vdd/2, 20 mV wide, adds it to the law, so the restore input needs no event.
- Noise is a white and a flicker source at the OTA input, fitted to .noise of the core, and the noise of each conduction current of the pseudo-resistor, 2q I coth(V/(2 UT)). That is 4kT/R0 at zero bias for any ideality, and the full shot noise 2q|I| a few UT away from it. The restore device adds 4kT times its conductance.
- There is no slew limit, no OTA offset and no input CM range.

Fitted values from the corners run:

| parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| Cin, Cf | 90.90 pF, 1.818 pF | 102.0 pF, 2.040 pF | 80.39 pF, 1.608 pF |
| DC gain, dominant pole, second pole | 85.94 dB, 102.3 Hz, 1.89 MHz | 85.42 dB, 78.7 Hz, 1.52 MHz | 83.83 dB, 180.2 Hz, 2.28 MHz |
| differential output limit | +-1.80 V | +-1.62 V | +-0.98 V |
| pseudo-resistor R at 0 V, fitted law and sweep | 91.0, 95.1 TOhm | 500, 496 TOhm | 0.292, 0.293 TOhm |
| junction ideality n, reverse conduction vrev | 1.32, 0.117 V | 1.46, 0.103 V | 1.34, 0.155 V |
| law against the sweep from -(vdd + 0.2) to vdd + 0.2 V, worst ratio | 2.49 | 3.05 | 1.46 |
| restore device R with sum at the output, both at the idle level | 3.23 MOhm | 18.4 MOhm | 1.72 MOhm |
| restore law against its sweeps above 1 nA, worst ratio | 1.26 | 1.37 | 1.22 |

- R at 0 V is the junction's at every corner. The restore device shares the element's sum strip and, held off with its gate at vdd, adds no junction of its own. The pseudores bench of the corners run reads 94.6, 497 and 0.292 TOhm.
- The reverse current of an element rises steeply past -1.2 V, which a saturation current and a linear leak cannot follow. The reverse conduction term holds the law within the ratios above over the whole sweep. The worst ratio at tt and ss_cold lies where the current is below 1 fA.
- The restore device's R depends on the output level and not only on the voltage across it, because the output is its gate drive. The tt sweep of the corners run reads 0.26 MOhm with the output at vdd, 3.9 MOhm at 0.6 V and 173 GOhm at 0 V, with sum at the output. The law gives 3.23 MOhm at the idle level, 18 % under the sweep.
- Where the element's forward junction carries more than the restore device (sum more than about 0.5 V above the output), the difference of the two sweeps is rounding of milliamperes. The restore fit leaves those points out, and the junction law carries the current there.

## Agreement with the transistors

The model bench of CI compares the model with the transistor channel at each corner (corners run):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| gain at 200 Hz, model less transistors | 0.00013 dB | 0.00016 dB | 0.00019 dB |
| high-pass corner, model and transistors | 0.961, 0.913 mHz | 0.156, 0.156 mHz | 0.339, 0.334 Hz |
| high-pass corner, model against transistors (model_fhp row, at most 10 %) | 5.3 % | 0.42 % | 1.5 % |
| noise from 1 to 250 Hz, model and noise bench | 2.71, 2.71 uVrms | 2.91, 2.91 uVrms | 2.60, 2.61 uVrms |

- The model's corner reads 5 % high at tt. The law's R at 0 V sits 4 % under the swept R there, and the R that the OTA's input admittance shows at the channel's own operating point (r_loop_tohm, 95.3 TOhm) is 5 % above the law's. The transistor corner follows the latter.
- The model's junction noise is 2q I coth(V/(2 UT)) for each conduction current, 4kT/R0 at zero bias for any ideality.

The ecg_short bench, now in CI at every corner, runs one 0.5 s beat at 120 bpm with a 1 mV R wave on the model and on the transistor channel (records run):

| corner | rms difference | peak difference | share of the 50 mV R wave (model_ecg_short row, at most 0.2 %) |
|---|---|---|---|
| tt | 5.43 uV | 6.48 uV | 0.011 % |
| ss_cold | 0.36 uV | 0.78 uV | 0.0007 % |
| ff_hot | 18.9 uV | 35.0 uV | 0.038 % |

The limit of 0.2 % is 100 uV at the output and 2 uV at the input, below the channel's own 2.7 uVrms of noise, so no recording could tell the model from the transistors. On the waveforms of an earlier records run, on the kf_core schematic before the restore device had its source junction, we checked what the row catches (not repeated since):

- a gain 0.2 dB off gives 296 uV at tt and 233 uV at ff_hot,
- the model fitted at tt against the transistors at ff_hot gives 5.7 mV,
- a high-pass corner 10 % high gives 333 uV at ff_hot, and twice the corner gives 348 uV at tt.

A corner 10 % off at tt or ss_cold gives only 40 uV over one beat, and the model_fhp row holds that instead.

![one beat on the model and the transistors](ecg_short.png)

## ECG record

The ecg bench drives a 10 s ECG-like record, built as a sum of Gaussian waves per beat after "A dynamical model for generating synthetic electrocardiogram signals" (McSharry, Clifford, Tarassenko and Smith, 2003), section II. The R wave is 1 mV and the rate rises from 60 to 120 bpm over 15 beats. It sits on a 300 mV electrode offset with 20 mVpp of 50 Hz common mode, through the electrode model of every bench.

The error is the differential output less the input passed through the model's own gain at 200 Hz and a first-order high-pass at the model's own corner, from the subhertz sweep of the same run. It shows how far the model departs from a linear channel with that gain and corner, over the whole record.

| corner | rms error | peak error | rms error in % of the 50 mV R wave | gain, corner used | output range |
|---|---|---|---|---|---|
| tt | 18.6 uV | 89.3 uV | 0.037 % | 33.935 dB, 0.958 mHz | -11.3 to 49.8 mV |
| ss_cold | 24.1 uV | 106 uV | 0.048 % | 33.932 dB, 0.155 mHz | -11.3 to 49.8 mV |
| ff_hot | 56.9 uV | 191 uV | 0.114 % | 33.929 dB, 0.338 Hz | -17.4 to 46.5 mV |

- What is left is the pseudo-resistors' own nonlinearity. Each R wave moves each output by 25 mV, close to n UT, so the element conducts harder during the wave and the corner moves with the signal. Neither a gain nor a corner refitted to the record takes it away.
- An error against 50 times the input would measure only the high-pass corner. What the corner does to an ECG is judged by the impulse test below.
- The model has no mismatch, so the 50 Hz common mode does not reach its output. The reject bench holds the transistors' CMRR under mismatch.

![ECG record](ecg.png)

## Impulse test

The low-frequency response is judged by the impulse test of IEC 60601-2-25 (particular requirements for electrocardiographs): a 3 mV pulse of 100 ms, after which the trace may move at most 0.1 mV from the isoelectric line and at most 0.3 mV/s, referred to the input. The impulse bench of CI runs it for 1.5 s on the transistor channel at every corner, and the ecg bench runs the same stimulus on the model. Each run drives two channels, one from the generator through 1 kOhm an input and one through the 51 kOhm || 47 nF electrode model of every other bench. The isoelectric line is the mean over the 0.1 s before the pulse, the figures are the largest displacement and the largest slope over 10 ms from 1 ms after the trailing edge to the end, and each is divided by the channel's gain at 200 Hz. The impulse_displacement and impulse_slope rows are stretch rows on the generator-fed channel.

| corner | displacement, transistors and model | slope, transistors and model | through the electrodes, transistors: displacement, slope | verdict (generator) |
|---|---|---|---|---|
| tt | 3.17, 3.36 uV | 0.03, 0.02 uV/s | 3.18 uV, 376 uV/s | met |
| ss_cold | 0.30, 0.32 uV | 0.02, 0.0004 uV/s | 3.95 uV, 420 uV/s | met |
| ff_hot | 796, 792 uV | 1711, 1714 uV/s | 794 uV, 1672 uV/s | both missed |

Transistor figures are from the corners run, model figures from the records run.

- ff_hot misses both limits, by a factor of 8 and 6, as its high-pass corner of 0.33 Hz must. The limit on displacement alone asks for a corner below about 0.05 Hz with a first-order response. This is the pseudo_r row, which is out of reach when hot.
- At tt and ss_cold the corner is under 1 mHz and the pulse leaves almost nothing.
- Through the electrodes, tt and ss_cold miss the slope. With Cin, each input's 51 kOhm || 47 nF makes a doublet of 0.2 % of every edge that settles with 2.4 ms, about 6 uV at the input right after the pulse. We do not know whether the standard applies the pulse through that network, so both are printed and the rows hold the generator-fed channel.

## Sub-hertz response

The subhertz bench sweeps the model from 1 uHz to 100 Hz (records run).

| corner | high-pass corner | gain at 0.01 Hz | 0.1 Hz | 1 Hz | 10 Hz |
|---|---|---|---|---|---|
| tt | 0.958 mHz | 33.91 dB | 33.95 dB | 33.95 dB | 33.95 dB |
| ss_cold | 0.155 mHz | 33.95 dB | 33.95 dB | 33.95 dB | 33.95 dB |
| ff_hot | 0.338 Hz | 3.37 dB | 23.01 dB | 33.47 dB | 33.94 dB |

The junction sets R at every corner, so the corner spreads over more than three decades, from ss_cold to ff_hot.

![sub-hertz response](subhertz.png)

## Electrode-offset step

The offset_step bench steps the offset of one electrode by +0.3 V and, in a second run, by -0.3 V with a 10 us edge at 10 ms. The restore input follows the logic's sequence through a 1 kOhm driver with 1 us edges. It is high from power-on until 5 ms, and high again from 1 ms after the step (the detection delay after sat, which rises within 0.1 ms) for 5 ms. These are the product defaults of kf_restore (T_DETECT of 33 cycles, 1.04 ms from the clock edge that first sees sat, and T_RESTORE of 164 cycles, 5.00 ms), within one 30.5 us clock period. The model records run for 1 s. At ff_hot the bench runs the same step and sequence on the transistor channel for 40 ms. The return time is the time after the step from which the restore has ended and the differential output stays within 5 mV (1 % of the 0.5 V differential full scale) of its mean over the 2 ms before the step. The figures in the table are from the offset step run.

| corner | return after +0.3 V, model | after -0.3 V, model | transistors, +0.3 V and -0.3 V | output 1 s after the step, +0.3 V and -0.3 V | largest voltage across a pseudo-resistor |
|---|---|---|---|---|---|
| tt | 6.0005 ms | 6.0005 ms | not run | 2.38, -3.26 mV | -1.45 V |
| ss_cold | 6.0005 ms | 6.0005 ms | not run | 2.97, -3.89 mV | -1.28 V |
| ff_hot | 6.0005 ms | 6.0005 ms | 6.0005, 6.0005 ms | 0.26, -0.36 mV | -0.76 V |

- Every return reads the release, 6.0005 ms after the step: the blanking of T_DETECT plus T_RESTORE and half of the 1 us edge. In the records run made before the return was counted to the release, every record was already back in the band within 0.16 ms of the start of the restore (1.035 to 1.158 ms after the step on the model, 1.031 and 1.070 ms on the transistors at ff_hot). Without the restore device the same steps took from 0.71 s at ff_hot to 10905 s at ss_cold (an earlier `make records`, before the restore device). The restore device closes the loop around Cf with 1.7 to 18 MOhm, so the output settles with R Cf of 3 to 38 us.
- At ff_hot the model came back into the band within 5 us of the transistors in both directions in that earlier run.
- During the 1 ms of the detection delay the two differ. The transistors' output reaches 1.67 and -1.59 V, the model's stops at its fitted limit of +-0.98 V. Both lie far outside the return band, so the return time does not depend on it.
- The output is left 2 to 4 mV off after the restore at tt and ss_cold, and under 0.4 mV at ff_hot. The electrode network (51 kOhm with 47 nF and Cin) still settles with 2.4 ms when the restore ends 6 ms after the step, and what follows reaches the output at full gain and leaves only with R Cf (165 s at tt). For this step it stays inside the 5 mV band, but at ss_cold it takes 78 % of the band, and it grows with the step.
- The records reach -1.45 V across a pseudo-resistor, inside the +-2.0 V (tt), +-1.82 V (ss_cold) and +-2.18 V (ff_hot) that the junction law is fitted to. The step record stops with an error if a record goes past its sweep.

![electrode-offset step](offset_step.png)
