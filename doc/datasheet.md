# kurvefront datasheet

kurvefront is one channel of a fully differential, capacitively coupled ECG amplifier for SKY130, with a closed-loop gain of 50 (33.98 dB) set by a count of equal MIM units. It is meant to sit beside a digital core on a shared, noisy 1.8 V rail and to drive a differential ADC with 5 pF of sampling capacitance on each output. The electrodes couple through 91 pF input capacitors into a PMOS-input two-stage Miller OTA, 1.8 pF feedback capacitors set the gain, and a diode-connected PMOS pseudo-resistor across each feedback capacitor sets the DC level of the summing nodes and a sub-hertz high-pass corner. A difference-difference CMFB amplifier locks the output common mode to an external 0.6 V reference, so supply ripple is common mode and only mismatch turns it into signal. A weak-inversion beta-multiplier reference with its own start-up biases the channel.

The IP has no logic. Nothing switches and nothing is clocked, so there is no RTL, no Liberty view and no OpenROAD flow for it.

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

## Views

| view | file | notes |
|---|---|---|
| schematic | `cells/*.spice` | hand-written SPICE, top cell `kurvefront` |
| layout | `layout/kf_core.py` | klayout.db script that draws kf_core (OTA, CMFB, pseudo-resistors) into `build/gds/kf_core.gds`, 25,902 um2; kf_bias and the capacitor array are not drawn |
| behavioural model | `model/kurvefront.va` | Verilog-A module `kurvefront_va`, same ports as `kurvefront`, compiled by OpenVAF; its parameters are fitted per corner by `model/bench.py` |

## Pins

| pin | direction | range | notes |
|---|---|---|---|
| inp, inn | input | any DC level within the rails, AC coupled | electrodes; 91 pF each to the summing nodes. Tested with a 300 mV electrode offset, 20 mVpp of 50 Hz common mode, and up to 20 mVpp differential |
| outp, outn | output | 0.6 V common mode, +-0.25 V each for THD under 1 % | drives 5 pF each; +-0.25 V on each output is +-10 mV of differential input |
| vcm | input | 0.6 V, through up to 10 kOhm | CMFB gates only, no DC current |
| vdd | supply | 1.62 to 1.98 V | 19.1 uA at 1.8 V and 27 C |
| vss | ground | 0 V | |

## Operating conditions

| condition | range |
|---|---|
| supply | 1.62 to 1.98 V, ripple tolerated as common mode (20 mVpp at 1 kHz in the tran bench) |
| temperature | -20 to 85 C |
| source | electrode of 51 kOhm in parallel with 47 nF on each input |
| reference | vcm at 0.6 V through 10 kOhm |
| load | 5 pF on each output |
| process | SKY130 tt, ss and ff, with resistors and capacitors at either end of their range |

## Results

Every figure below is untrimmed. The source says where it comes from:

- extracted layout: kf_core extracted from its layout (capacitance only), with kf_bias as a schematic and Cin, Cf and their wire estimates as kit devices;
- schematic: every block as its schematic;
- model: the Verilog-A model, fitted from block simulations of the extracted core at the same corner.

The run column names the run that made each figure. `signoff run` is the full `signoff run signoff/kurvefront.toml` of 2026-12-25, which CI makes on every landing (three corners: tt at 1.8 V and 27 C, ss_cold at 1.62 V and -20 C, ff_hot at 1.98 V and 85 C). Its mismatch rows take the worst of 20 fixed-seed samples at tt; `make mismatch` takes 200. signoff itself labels every channel row "met on the schematic", because kf_bias is not drawn.

| figure | limit | worst (corner) | over the corners | source | bench | run |
|---|---|---|---|---|---|---|
| differential gain at 200 Hz | 33.5 to 34.3 dB | 33.930 dB (ff_hot) | 33.930 to 33.935 dB | extracted layout | ac | signoff run |
| input-referred noise, 1 to 250 Hz | at most 6 uVrms | 2.92 uVrms (ss_cold) | 2.71 to 2.92 uVrms | schematic OTA, pseudo-resistor share estimated | noise | signoff run |
| upper -3 dB bandwidth | at least 2 kHz | 28.6 kHz (ss_cold) | 28.6 to 53.8 kHz | extracted layout | ac | signoff run |
| input-referred PSRR at 1 kHz, worst of 20 mismatch samples | at least 60 dB | 93.8 dB (tt) | 93.8 to 113.5 dB | extracted layout | reject | signoff run |
| supply to differential output at 1 MHz, worst of 20 samples | at most -40 dB | -60.5 dB (tt) | -60.5 to -84.0 dB | extracted layout | reject | signoff run |
| phase margin, differential loop | at least 65 deg | 88.8 deg (ff_hot) | 88.8 to 89.1 deg | extracted layout | loop | signoff run |
| phase margin, common-mode loop | at least 55 deg | 62.3 deg (ff_hot) | 62.3 to 66.4 deg | extracted layout | loop | signoff run |
| supply current at 1.8 V, 27 C | at most 32 uA | 19.1 uA (tt) | tt only | extracted layout | dc | signoff run |
| input tail source-drain voltage | at least 150 mV | 452 mV (ss_cold) | 452 to 1148 mV | extracted layout | dc | signoff run |
| 200 Hz tone gain in a transient of the whole circuit | 33.5 to 34.3 dB | 33.94 dB (ff_hot) | 33.94 to 33.95 dB | extracted layout | tran | signoff run |
| bias start-up, supply current ramped over forced | 0.95 to 1.05 | 1.00 (every corner) | 1.00 | schematic | startup | signoff run |
| CMRR at 50 Hz, worst of 20 samples (stretch) | at least 55 dB | 68.6 dB (tt) | 68.6 to 113.2 dB | extracted layout | reject | signoff run |
| model gain less transistor gain at 200 Hz | at most 0.2 dB | 0.00014 dB (ss_cold) | 0.00007 to 0.00014 dB | model against extracted layout | model | signoff run |
| high-pass corner (stretch) | at most 1 Hz | 0.754 Hz (ff_hot) | 0.083 mHz to 0.754 Hz | model | model | signoff run |
| gain of the model at 200 Hz | 33.5 to 34.3 dB | 33.930 dB (ff_hot) | 33.930 to 33.935 dB | model | model | signoff run |
| output common mode at idle | 580 to 620 mV | 601.3 mV (tt) | 600.8 to 601.3 mV | extracted layout | dc | signoff run |
| output common mode, worst of 20 mismatch samples | 580 to 620 mV | 610.4 mV (tt) | 593.8 to 610.4 mV | extracted layout | reject | signoff run |
| output common mode, worst of 200 mismatch samples | 580 to 620 mV | 615.1 mV (tt) | 588.9 to 615.1 mV | extracted layout | reject | make mismatch |
| CMFB half-tail source-drain voltage | at least 150 mV | 380 mV (ss_cold) | 380 to 1065 mV | extracted layout | dc | signoff run |
| output common mode while each output swings +-0.25 V | 580 to 620 mV | 612.5 mV (ss_cold) | 596.4 to 612.5 mV | extracted layout | swing | signoff run |
| output common mode 5 ms after a start at vdd | 580 to 620 mV | 604.1 mV (ss_cold) | 601.0 to 604.1 mV | extracted layout | recover | signoff run |
| summing-node common mode at idle | 500 to 700 mV | 601.3 mV (tt) | 600.8 to 601.3 mV | extracted layout | dc | signoff run |
| pseudo-resistor R at 0 V | at least 1.15 TOhm | 0.131 TOhm (ff_hot), missed | 0.131 to 978 TOhm | schematic | pseudores | signoff run |
| inversion coefficient of the reference's ratioed pair | at most 0.1 | 0.064 (ss_cold) | 0.060 to 0.064 | schematic | bias | signoff run |
| overshoot after a 4 mV step | at most 1 % | 0.0001 % (tt) | 0 to 0.0001 % | extracted layout | step | signoff run |
| 5 Hz gain at +-0.25 V per output less the gain at 2 mVpp | within 0.2 dB | -0.046 dB (ff_hot) | -0.046 to -0.000 dB | extracted layout | lowtone | signoff run |
| 5 Hz THD at +-0.25 V per output | at most 1 % | 0.80 % (ff_hot) | 0.0015 to 0.80 % | extracted layout | lowtone | signoff run |
| area of the drawn core | at most 40,000 um2 | 25,902 um2 |  | extracted layout | DRC, LVS | signoff run signoff/kf_core.toml |
| output common mode of the core alone, biased at kf_bias's currents | 580 to 620 mV | 606.0 mV (tt) | 604.0 to 606.0 mV | extracted layout | core | signoff run signoff/kf_core.toml |
| tail source-drain voltage of the core alone | at least 150 mV | 448 mV (ss_cold) | 448 to 1145 mV | extracted layout | core | signoff run signoff/kf_core.toml |

Figures without a limit, from the same run or the make target named:

| figure | tt | ss_cold | ff_hot | source | run |
|---|---|---|---|---|---|
| high-pass corner, transistor channel | 1.71 mHz | below the 0.1 mHz start of the sweep (0.079 mHz in the model bench's own sweep) | 0.743 Hz | extracted layout | signoff run (ac) |
| 1 % settling after a 4 mV step | 18.8 us | 25.7 us | 13.7 us | extracted layout | signoff run (step) |
| summing-node CM 5 ms after a start at vdd | 836 mV | 1170 mV | 653 mV | extracted layout | signoff run (recover) |
| reference current | 1.00 uA | 0.735 uA | 1.39 uA | schematic | signoff run (bias) |
| summing nodes back below 620 mV after a start at vdd | 4250 s | not within 1e5 s (658 mV) | 7.4 s | extracted layout | make recovery |
| return within 1 % of full scale after a +0.3 V / -0.3 V electrode step | 294 s / 6916 s | 7575 s / 10905 s | 0.71 s / 45.7 s | model | make records |
| rms error of a 10 s ECG record against 50 times the input | 0.447 mV (0.89 %) | 0.055 mV (0.11 %) | 7.27 mV (14.5 %) | model | make records |
| model against transistors over one 0.5 s beat, rms | 2.40 uV | 0.09 uV | 25.4 uV | model and extracted layout | make records |

## Held and open items

`signoff/pending` holds what is not met, and CI prints it:

| item | best figure and reason |
|---|---|
| pseudo_r (specification row) | 0.131 TOhm at ff_hot against at least 1.15 TOhm (50.2 at tt, 978 at ss_cold). One p+ diffusion on the summing node is a junction across Cf and sets R when hot. Four attempts are recorded as out of reach (doc/attempts/). The high-pass corner and the noise that the row stands for are met: 0.75 Hz and 2.7 uVrms at ff_hot. |
| summing_node_recovery | 4250 s at tt for the summing nodes to return to 620 mV after a start at vdd (658 mV after 1e5 s at ss_cold), and up to 6916 s at tt and 10905 s at ss_cold to return within 1 % of full scale after a 0.3 V electrode-offset step. Recovery and the high-pass corner share R·Cf, and R spreads 7500 times over the corners, so no single element gives both; a fast-settle switch across Cf is the fix and is not part of this IP yet. |

Everything else in the specification is built and met at every corner. The ECG record at ff_hot is a recorded failure (14.5 % rms error), from the same R as pseudo_r.

## Plots

Each plot names the run that made it. `make datasheet` reruns those runs and redraws every plot with `doc/plots.py`.

Differential gain at the three corners on the extracted core:

![gain](gain.png)

Input-referred noise density, from .noise on the schematic (pseudo-resistors as noiseless resistors) and from the model (with their shot noise):

![noise](noise.png)

Input-referred PSRR and CMRR of the 20 mismatch samples at tt, extracted core:

![rejection](rejection.png)

The 10 s ECG record on the model at the three corners (doc/records.md has the other records):

![ECG record](ecg.png)

Layout of kf_core:

![kf_core layout](kf_core_layout.png)

## Using the model

`model/kurvefront.va` compiles with `openvaf model/kurvefront.va -o kurvefront.osdi` and loads in ngspice with `pre_osdi kurvefront.osdi`. The model bench writes the fitted card of its corner to `model_card.spice` in its run folder (`signoff sim signoff/kurvefront.toml model --corner tt --out DIR` leaves it in `DIR/spec/model/tt/`), and an instance `Nchannel inp inn outp outn vcm vdd vss kurvefront_fit` then stands in for `Xchannel inp inn outp outn vcm vdd vss kurvefront`. The model has no mismatch, no slew limit and no supply or CM path to the differential output, so PSRR and CMRR must come from the transistor benches.
