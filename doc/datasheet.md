# kurvefront datasheet

kurvefront is one channel of a fully differential, capacitively coupled ECG amplifier for SKY130, with a closed-loop gain of 50 (33.98 dB) set by a count of equal MIM units. It is meant to sit beside a digital core on a shared, noisy 1.8 V rail and to drive a differential ADC with 5 pF of sampling capacitance on each output. The electrodes couple through 91 pF input capacitors into a PMOS-input two-stage Miller OTA, 1.8 pF feedback capacitors set the gain, and a diode-connected PMOS pseudo-resistor across each feedback capacitor sets the DC level of the summing nodes and a sub-hertz high-pass corner. A difference-difference CMFB amplifier locks the output common mode to an external 0.6 V reference, so supply ripple is common mode and only mismatch turns it into signal. A weak-inversion beta-multiplier reference with its own start-up biases the channel.

A restore device across each pseudo-resistor ties the summing node to its output while the restore input is high, and kf_satdet raises the sat output when an output saturates or the summing nodes leave their range. The restore logic kf_restore (synthesisable SystemVerilog, on the 32.768 kHz clock) holds restore high from power-on and applies it when sat stays high. The restore benches apply its sequence from a source, and one run holds the channel with the logic in co-simulation (sections "Restore" and "Restore logic").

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

## Views

| view | file | notes |
|---|---|---|
| schematic | `cells/*.spice` | hand-written SPICE, top cell `kurvefront` |
| layout | `layout/kf_core.py` | klayout.db script that draws kf_core (OTA, CMFB, pseudo-resistors and restore devices) into `build/gds/kf_core.gds`, 26,562 um2, with the pin plan of the README; kf_bias, kf_satdet and the capacitor array are not drawn |
| logic | `rtl/kf_restore.sv` | restore logic, synthesisable SystemVerilog; `flow/run.sh` runs the stock OpenROAD flow for sky130hd on it into `build/flow` |
| behavioural model | `model/kurvefront.va` | Verilog-A module `kurvefront_va` with the restore input, compiled by OpenVAF; its parameters are fitted per corner by `model/bench.py` |

## Pins

| pin | direction | range | notes |
|---|---|---|---|
| inp, inn | input | AC coupled; run with 0 V and +-0.3 V of electrode offset | electrodes; 91 pF each to the summing nodes. Tested with a 300 mV electrode offset, +-0.3 V offset steps with a 10 us edge, 20 mVpp of 50 Hz common mode, and up to 20 mVpp differential |
| outp, outn | output | 0.6 V common mode, +-0.25 V each | drives 5 pF each; +-0.25 V on each output is +-10 mV of differential input. A 5 Hz tone at +-0.25 V keeps THD under 1 % at 27 C and below; at 85 C only after about 40 s of a steady tone (7.3 % after 1.2 s at ff_hot in an early 40 s lowtone run; design notes, "Low-frequency tone needs a long settling time") |
| vcm | input | 0.6 V, through up to 10 kOhm | CMFB gates and kf_satdet's 8 MOhm divider, 0.070 to 0.083 uA |
| restore | input | logic level of vdd, high above vdd/2 | high ties each summing node to its output; driven by kf_restore, low in normal operation |
| sat | output | logic level of vdd | high while an output is below vcm/4 or the summing-node CM is outside 3vcm/4 to 5vcm/4, and for 2.2 to 2.6 ms after at the three sign-off corners. Resistors and capacitors at the end opposite to the transistors move this hold, so logic reading sat can rely only on 1.3 ms, the lower limit of satdet_hold. At 85 C a +0.3 V electrode step with a 1 us edge can leave sat low (section "Restore"). Drives a CMOS gate such as kf_restore's sat input |
| vdd | supply | 1.62 to 1.98 V | 19.2 uA at 1.8 V and 27 C |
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

- extracted layout: kf_core extracted from its layout (capacitance only), with kf_bias and kf_satdet as schematics and Cin, Cf and their wire estimates as kit devices;
- schematic: every block as its schematic;
- model: the Verilog-A model, fitted from block simulations of the extracted core at the same corner.

The run column names the run that made each figure. `signoff run` is the full `signoff run signoff/kurvefront.toml` of 2026-12-25, which CI makes on every landing (three corners: tt at 1.8 V and 27 C, ss_cold at 1.62 V and -20 C, ff_hot at 1.98 V and 85 C). Its mismatch rows take 20 fixed-seed samples at tt, with the median as the typical figure; `make mismatch` takes 200. signoff itself labels every channel row "met on the schematic", because kf_bias and kf_satdet are not drawn.

| figure | limit | typical (tt) | worst (corner) | over the corners | source | bench | run |
|---|---|---|---|---|---|---|---|
| differential gain at 200 Hz | 33.5 to 34.3 dB | 33.935 dB | 33.929 dB (ff_hot) | 33.929 to 33.935 dB | extracted layout | ac | signoff run |
| input-referred noise, 1 to 250 Hz | at most 6 uVrms | 2.71 uVrms | 2.91 uVrms (ss_cold) | 2.61 to 2.91 uVrms | schematic OTA, pseudo-resistor share estimated | noise | signoff run |
| upper -3 dB bandwidth | at least 2 kHz | 39.1 kHz | 28.5 kHz (ss_cold) | 28.5 to 53.8 kHz | extracted layout | ac | signoff run |
| input-referred PSRR at 1 kHz, 20 mismatch samples | at least 60 dB | 110 dB | 92.5 dB (tt) | 92.5 to 135.3 dB | extracted layout | reject | signoff run |
| supply to differential output at 1 MHz, 20 samples | at most -40 dB | -68.7 dB | -61.7 dB (tt) | -61.7 to -85.3 dB | extracted layout | reject | signoff run |
| phase margin, differential loop | at least 65 deg | 89.0 deg | 88.8 deg (ff_hot) | 88.8 to 89.1 deg | extracted layout | loop | signoff run |
| phase margin, common-mode loop | at least 55 deg | 64.8 deg | 62.2 deg (ff_hot) | 62.2 to 66.4 deg | extracted layout | loop | signoff run |
| supply current at 1.8 V, 27 C | at most 32 uA | 19.2 uA | 19.2 uA (tt) | tt only | extracted layout | dc | signoff run |
| input tail source-drain voltage | at least 150 mV | 795 mV | 453 mV (ss_cold) | 453 to 1149 mV | extracted layout | dc | signoff run |
| 200 Hz tone gain in a transient of the whole circuit | 33.5 to 34.3 dB | 33.95 dB | 33.94 dB (ff_hot) | 33.94 to 33.95 dB | extracted layout | tran | signoff run |
| bias start-up, supply current ramped over forced | 0.95 to 1.05 | 1.00 | 1.00 (every corner) | 1.00 | schematic | startup | signoff run |
| CMRR at 50 Hz, 20 samples (stretch) | at least 55 dB | 80.1 dB | 72.0 dB (tt) | 72.0 to 90.9 dB | extracted layout | reject | signoff run |
| model gain less transistor gain at 200 Hz | at most 0.2 dB | 0.00013 dB | 0.00019 dB (ff_hot) | 0.00013 to 0.00019 dB | model against extracted layout | model | signoff run |
| high-pass corner (stretch) | at most 1 Hz | 0.96 mHz | 0.339 Hz (ff_hot) | 0.16 mHz to 0.339 Hz | model | model | signoff run |
| gain of the model at 200 Hz | 33.5 to 34.3 dB | 33.935 dB | 33.930 dB (ff_hot) | 33.930 to 33.935 dB | model | model | signoff run |
| model's high-pass corner against the transistor channel's | at most 10 % | 5.3 % | 5.3 % (tt) | 0.42 to 5.3 % | model and extracted layout | model | signoff run |
| model against transistors over one beat, rms, in % of the 50 mV R wave | at most 0.2 % | 0.002 % | 0.038 % (ff_hot) | 0.0007 to 0.038 % | model and extracted layout | ecg_short | signoff run |
| output common mode at idle | 580 to 620 mV | 600.5 mV | 600.5 mV (tt) | 600.0 to 600.5 mV | extracted layout | dc | signoff run |
| output common mode, 20 mismatch samples | 580 to 620 mV | 599.0 mV | 614.6 mV (tt) | 591.3 to 614.6 mV | extracted layout | reject | signoff run |
| CMFB half-tail source-drain voltage | at least 150 mV | 718 mV | 381 mV (ss_cold) | 381 to 1066 mV | extracted layout | dc | signoff run |
| output common mode while each output swings +-0.25 V | 580 to 620 mV | 600.5 to 605.0 mV | 611.8 mV (ss_cold) | 595.3 to 611.8 mV | extracted layout | swing | signoff run |
| output common mode 5 ms after a start at vdd | 580 to 620 mV | 601.6 mV | 603.4 mV (ss_cold) | 600.3 to 603.4 mV | extracted layout | recover | signoff run |
| summing-node common mode at idle | 500 to 700 mV | 600.5 mV | 600.5 mV (tt) | 600.0 to 600.5 mV | extracted layout | dc | signoff run |
| pseudo-resistor R at 0 V | at least 1.15 TOhm | 94.6 TOhm | 0.292 TOhm (ff_hot), missed | 0.292 to 497 TOhm | schematic | pseudores | signoff run |
| inversion coefficient of the reference's ratioed pair | at most 0.1 | 0.060 | 0.064 (ss_cold) | 0.060 to 0.064 | schematic | bias | signoff run |
| overshoot after a 4 mV step | at most 1 % | 0.0001 % | 0.0001 % (tt) | 0 to 0.0001 % | extracted layout | step | signoff run |
| 5 Hz gain at +-0.25 V per output less the gain at 2 mVpp, after 40 s of a steady tone | within 0.2 dB | -0.001 dB | -0.091 dB (ff_hot) | -0.091 to -0.000 dB | extracted layout | lowtone | signoff run |
| 5 Hz THD at +-0.25 V per output, after 40 s of a steady tone | at most 1 % | 0.10 % | 0.43 % (ff_hot) | 0.001 to 0.43 % | extracted layout | lowtone | signoff run |
| displacement after a 3 mV, 100 ms impulse, referred to the input (stretch) | at most 100 uV | 3.2 uV | 796 uV (ff_hot), missed | 0.30 to 796 uV | extracted layout | impulse | signoff run |
| slope after the same impulse (stretch) | at most 300 uV/s | 0.03 uV/s | 1711 uV/s (ff_hot), missed | 0.01 to 1711 uV/s | extracted layout | impulse | signoff run |
| area of the drawn core | at most 40,000 um2 | 26,562 um2 | | | extracted layout | DRC, LVS | signoff run signoff/kf_core.toml |
| output common mode of the core alone, biased at kf_bias's currents | 580 to 620 mV | 606.0 mV | 606.0 mV (tt) | 604.0 to 606.0 mV | extracted layout | core | signoff run signoff/kf_core.toml |
| tail source-drain voltage of the core alone | at least 150 mV | 789 mV | 448 mV (ss_cold) | 448 to 1145 mV | extracted layout | core | signoff run signoff/kf_core.toml |

Figures without a limit, from the same run or the make target named:

| figure | tt | ss_cold | ff_hot | source | run |
|---|---|---|---|---|---|
| high-pass corner, transistor channel | 0.91 mHz | 0.16 mHz | 0.333 Hz | extracted layout | signoff run (ac) |
| differential input impedance at 50 Hz | 69.7 MOhm | 62.2 MOhm | 78.8 MOhm | extracted layout | signoff run (ac) |
| differential output offset, 20 mismatch samples | -0.77 to 0.53 mV, 0.26 mV median magnitude, sigma 0.32 mV | tt only | tt only | extracted layout | signoff run (reject) |
| 1 % settling after a 4 mV step | 18.8 us | 25.7 us | 13.7 us | extracted layout | signoff run (step) |
| summing-node CM 5 ms after a start at vdd, restore low | 856 mV | 1177 mV | 684 mV | extracted layout | signoff run (recover) |
| reference current | 1.00 uA | 0.735 uA | 1.39 uA | schematic | signoff run (bias) |
| rms error of a 10 s ECG record against its input through the model's gain and corner | 18.6 uV (0.037 %) | 24.1 uV (0.048 %) | 56.9 uV (0.11 %) | model | make records |

CMRR is held only by the transistors' mismatch. The kit models no mismatch of the MIM capacitors, so a mismatch between the two Cin does not appear in these runs. Its effect is CMRR of about Cin/dCin: a 0.1 % mismatch of the 91 pF input capacitors gives about 60 dB, less than the 72 dB worst case above. The 50 Hz common mode is then converted through the electrode impedances as well, which the ECG performance standards test with their own imbalance fixture.

## Restore

kf_restore drives the restore input in the sequence below (section "Restore logic" has its counts). The short restore benches apply the same sequence from a source, through 1 kOhm with 100 ns edges, and one run, restore_cosim, holds the channel with kf_restore itself in ngspice's d_cosim (Icarus): the extracted core, kf_satdet and kf_bias as transistors, the clock from a source with 100 ns edges, every bridge's edges set (10 ns in, 20 ns out), and restore reaching the channel through its own logic-level input buffer.

| event | restore |
|---|---|
| power-on, rst_n low | high, following the supply, whether or not the clock runs |
| power-up end | low once sat has been low for 5 ms, or 40 ms after rst_n is released at the latest |
| sat high for 1 ms in operation | high for 5 ms, then 2 ms of hold-off before sat is watched again |
| request | high for 5 ms on every channel |

kf_satdet holds sat high after its inputs are back in range (satdet_hold, 2.2 to 2.6 ms at the three sign-off corners), because after a +0.3 V step one output comes back above vcm/4 within 17 us at ff_hot while the channel is still far off, and the logic must see sat for 1 ms.

The channel does not amplify while restore is high. After an event that raises sat it is blanked for T_DETECT plus T_RESTORE, 1.04 ms plus 5.00 ms from the clock edge that first sees sat, about 6.0 ms in all, and the return figures below count to the release, when the channel amplifies again within 5 mV of its output before the event.

| figure | limit | typical (tt) | worst (corner) | over the corners | source | bench | run |
|---|---|---|---|---|---|---|---|
| return after a -0.3 V and a +0.3 V step of one electrode's offset with a 10 us edge, to the restore's release and within 5 mV of the output before the step, with kf_restore | at most 50 ms | 6.06 to 6.08 ms | 6.08 ms (each corner) | 6.06 to 6.08 ms | extracted layout, logic in co-simulation | restore_cosim | signoff run |
| amplifying after power-up from 0 V in 10 us, 300 mV electrode offset, rst_n after 2 ms and the clock after 3 ms, with kf_restore | at most 50 ms | 14 ms | 40 ms (ss_cold) | 12 to 40 ms | extracted layout, logic in co-simulation | restore_cosim | signoff run |
| summing-node CM below 650 mV after a start at vdd, with kf_restore | at most 50 ms | 0.39 ms | 1.63 ms (ss_cold) | 0.07 to 1.63 ms | extracted layout, logic in co-simulation | restore_cosim | signoff run |
| restore high from the supply reaching 1.62 V until the clock starts | held | held | held | held at every corner | extracted layout, logic in co-simulation | restore_cosim | signoff run |
| return after a +-0.3 V step with a 10 us edge to the release, sequence from a source | at most 50 ms | 6.01 to 6.02 ms | 6.02 ms (tt) | 6.01 to 6.02 ms | extracted layout | restore_step | signoff run |
| output step when the restore is released | at most 5 mV | 0.60 mV | 0.71 mV (ss_cold) | 0.39 to 0.71 mV | extracted layout | restore_step | signoff run |
| amplifying after power-up, sequence from a source, 10 us ramp | at most 50 ms | 14 ms | 40 ms (ss_cold) | 12 to 40 ms | extracted layout | restore_powerup | signoff run |
| the same with a 10 ms ramp | at most 50 ms | 8 ms | 37 ms (ss_cold) | 8 to 37 ms | extracted layout | restore_powerup_slow | signoff run |
| summing-node CM below 650 mV after a start at vdd, sequence from a source | at most 50 ms | 1.39 ms | 2.62 ms (ss_cold) | 1.07 to 2.62 ms | extracted layout | restore_recover | signoff run |
| phase margin with restore held high, both loops | at least 45 deg | 62.1 deg | 52.2 deg (ff_hot) | 52.2 to 82.3 deg | extracted layout | loop | signoff run |
| low-side trip of each output | 120 to 180 mV | 149.8 mV | 148.2 mV (ss_cold) | 148.2 to 151.4 mV | schematic | satdet | signoff run |
| lower trip of the summing-node CM flag | 400 to 500 mV | 446.0 mV | 443.3 mV (ff_hot) | 443.3 to 446.0 mV | schematic | satdet | signoff run |
| upper trip of the summing-node CM flag | 700 to 800 mV | 758.2 mV | 760.6 mV (ss_cold) | 758.0 to 760.6 mV | schematic | satdet | signoff run |
| kf_satdet supply current at idle | at most 0.3 uA | 0.118 uA | 0.149 uA (ff_hot) | 0.100 to 0.149 uA | schematic | satdet | signoff run |
| current drawn from vcm | at most 0.1 uA | 0.075 uA | 0.083 uA (ff_hot) | 0.070 to 0.083 uA | schematic | satdet | signoff run |
| sat response to a step out of the window | at most 100 us | 28.6 us | 28.6 us (tt) | 10.7 to 28.6 us | schematic | satdet | signoff run |
| sat hold after the inputs return | 1.3 to 4.0 ms | 2.54 to 2.59 ms | 2.18 ms (ff_hot) | 2.18 to 2.59 ms | schematic | satdet | signoff run |

At 85 C a +0.3 V step with a 1 us edge can bring the output back above vcm/4 before sat responds, because the forward-biased pseudo-resistor drains the summing node within microseconds. sat then stays low, no restore follows, and the channel returns through the pseudo-resistors with its high-pass time constant (R Cf, 0.47 s at ff_hot in the model bench of the full run), far outside the 50 ms of the return rows. The restore benches step with a 10 us edge, and at every corner they ran, those of `make crossings` included, sat rose and the restore followed.

A full-swing low-frequency signal held at 85 C walks the summing-node CM down below sat's lower trip, because the pseudo-resistor's sum-side junction and channel conduct forward on every half-cycle in which their output is below the summing node; sat then rises and, with enable high, kf_restore blanks the channel.

The co-simulation run takes 439 to 452 s of CPU at each corner with the product counts, so no count is shortened. Each detector releases about 25 mV beyond its trip point.

## Restore logic

kf_restore (`rtl/kf_restore.sv`) drives the restore input of each channel from that channel's sat output, on the 32.768 kHz clock. Each restore line comes straight from a flop that the reset sets, so every channel is restored from power-on whether or not the clock runs, and the line never glitches. In the routed netlist each restore pin is driven from its flop through two non-inverting buffers that the flow inserts (a port buffer and a hold delay cell).

| pin | direction | width | notes |
|---|---|---|---|
| clk | input | 1 | 32.768 kHz |
| rst_n | input | 1 | low asserts the reset at once, with or without a clock; it is released on the second clock edge after rst_n rises |
| enable | input | 1 | high allows automatic restores; two-flop synchroniser |
| request | input | 1 | a rising edge restores every channel; two-flop synchroniser, so a pulse longer than one clock period (30.5 us) is always seen and a shorter one may be missed |
| sat | input | CHANNELS | sat of each channel; two-flop synchroniser each |
| restore | output | CHANNELS | restore input of each channel, high while the reset is asserted |
| busy | output | 1 | high while any restore line is high |

The parameters are CHANNELS (default 2) and the counts below. One clock cycle is 30.52 us. An input change is first seen on clock edge k, and each figure counts from that edge; measured from the input edge itself, each time is up to one cycle longer.

| step | count | default | cycles from edge k | time |
|---|---|---|---|---|
| power-up restore, normal end: sat low for | T_CLEAR | 164 | restore falls at k + 165 | 5.04 ms |
| power-up restore, longest: from the first edge after rst_n rises | T_POWERUP | 1311 | restore falls at k + 1312 | 40.04 ms |
| detection: sat high for | T_DETECT | 33 | restore rises at k + 34 | 1.04 ms |
| restore | T_RESTORE | 164 | high for 164 cycles | 5.00 ms |
| hold-off before detection starts again | T_HOLDOFF | 66 | next restore at the earliest 99 cycles after the fall | 3.02 ms |
| repeat period while sat stays high | | | 263 cycles | 8.03 ms |
| request | | | every restore rises at k + 2 for T_RESTORE | 0.06 ms |
| enable | | | the detection count starts at k + 2 | 0.06 ms |

The defaults follow the restore benches: a detection delay of 1 ms, a restore of 5 ms, and a power-up restore that ends 5 ms after sat falls and 40 ms after the supply is good at the latest. The clear count starts no earlier than the second edge after the reset is released, since the synchronised sat starts high. A request restarts a running restore to a full T_RESTORE, and extends a power-up restore to at least T_RESTORE from the request. Each channel is detected, restored and held off alone. enable low stops new automatic restores only.

The flow figures are from the full `signoff run signoff/kurvefront.toml` of 2026-12-25 (the stock OpenROAD flow under $FLOW_HOME for sky130hd, timed by `flow/run.sh` with the cells' slow Liberty, ss at 1.60 V and 100 C, on the kit's maximum-RC extraction, and their fast Liberty, ff at 1.95 V and -40 C, on its minimum-RC extraction, with 5 % derates early and late on cells and nets).

| figure | limit | value |
|---|---|---|
| failed checks of the testbench, small and product counts | 0 | 0 |
| unknown outputs after reset, RTL and netlist | 0 | 0 |
| cells (tap and fill cells aside) | | 329, of which 61 flops |
| cell area | | 3664.8 um2 |
| worst setup or recovery slack, slow / fast | at least 0 | 24415.00 / 24416.69 ns |
| worst hold or removal slack, slow / fast | at least 0 | 0.7345 / 0.1633 ns |
| detailed-route DRC, KLayout DRC, antenna violations | 0 | 0, 0, 0 |
| slew and capacitance violations, slow / fast | 0 | 0 / 0 |

The clock period is 30517.578 ns, the inputs and outputs get 6100 ns of the period and 0 ns as their hold bound, with 0.1 ns of clock uncertainty. The slow Liberty is at 1.60 V, under the 1.62 V minimum of the supply, and the fast one at 1.95 V, the nearest in the kit to the 1.98 V maximum. The flow's LVS was not run (`make lvs` fails as installed).

## Held and open items

`signoff/pending` holds what is not met, and CI prints it:

| item | best figure and reason |
|---|---|
| pseudo_r (project row) | 0.292 TOhm at ff_hot against at least 1.15 TOhm (94.6 at tt, 497 at ss_cold). One p+ diffusion on the summing node, shared by the element and the restore device, is a junction across Cf and sets R when hot. Four attempts are recorded as out of reach (doc/attempts/). The high-pass corner and the noise that the row stands for are met: 0.333 Hz and 2.61 uVrms at ff_hot. |
| impulse_displacement, impulse_slope (stretch rows) | 796 uV and 1711 uV/s at ff_hot against at most 100 uV and 300 uV/s, from the 0.33 Hz corner there; met at tt and ss_cold. |
| kurvefront_dual, kf_drl | the second channel on the same bias and the driven-right-leg output are not built yet. |

Everything else that is built is met at every corner.

## Plots

Each plot names the run that made it. `make datasheet` reruns those runs and redraws every plot with `doc/plots.py`.

Differential gain at the three corners on the extracted core:

![gain](gain.png)

Input-referred noise density, from .noise on the schematic (pseudo-resistors as noiseless resistors) and from the model (with their shot noise):

![noise](noise.png)

Input-referred PSRR and CMRR of the 20 mismatch samples at tt, extracted core:

![rejection](rejection.png)

The 10 s ECG record on the model at the three corners, against its input through the model's gain and high-pass corner (doc/records.md has the other records):

![ECG record](ecg.png)

Return after a +-0.3 V step of one electrode's offset on the model, with the restore sequence:

![electrode-offset step](offset_step.png)

Layout of kf_core:

![kf_core layout](kf_core_layout.png)

## Using the model

`model/kurvefront.va` compiles with `openvaf model/kurvefront.va -o kurvefront.osdi` and loads in ngspice with `pre_osdi kurvefront.osdi`. The model bench writes the fitted card of its corner to `model_card.spice` in its run folder (`signoff sim signoff/kurvefront.toml model --corner tt --out DIR` leaves it in `DIR/spec/model/tt/`), and an instance `Nchannel inp inn outp outn vcm vdd vss restore kurvefront_fit` then stands in for the channel. restore is a logic level: above vdd/2 the model adds the restore device's conductance across each pseudo-resistor. The model has no sat output, no mismatch, no slew limit and no supply or CM path to the differential output, so PSRR and CMRR must come from the transistor benches.
