# Design notes

Each entry is a design failure met while building the channel, with its cause and fix. The runs named are `signoff sim` runs of the bench at the corner given, on the schematic.

## Both outputs latched at vdd

- Seen: the first operating point of the whole channel at tt settled with outp, outn, sump and sumn at 1.8 V and every stage off. With the CM steering pair removed, the recover bench still reads 1800 mV at tt.
- Cause: when the summing nodes rise (a CM step at the electrodes, or a start from a high state), the input pair turns off. The fixed vbn half of each load then pulls d1p and d1n to ground, both second stages turn off, the outputs go to vdd, and the pseudo-resistors carry vdd back to the summing nodes. The CMFB cannot help, because it only controls the other half of the loads.
- Fix: two lvt devices (Xsteerp, Xsteern in kf_stage1) share the tail with the pair and have their gates on vbn, about 0.2 V above the normal summing-node level. When the summing nodes rise past vbn the tail current moves to them and is split equally into d1p and d1n, so stage 2 stays on and the CMFB holds the outputs at vcm while the pseudo-resistors bring the summing nodes back. They were first W/L 20, which left the recover bench at 664 mV at ss_cold because the tail ran out of headroom; W/L 80 gives 605 mV there. The recover row holds the case at every corner.

## CMFB half tails off their ratio

- Seen: output CM at 698 mV at tt on the first cut.
- Cause: the DDA half tails were half-width mirror units (W = 4 um) for 0.5 uA each. Narrow-width effects made them carry 0.6 uA, so the CM loop settled with a 0.3 uA error that its low, degenerated gain turns into 100 mV.
- Fix: each half tail is a full mirror unit (W = 8 um, 1 uA) and the degeneration resistor is 250 kOhm for the same +-0.25 V linear range (125 kOhm since "Output CM under mismatch and the CM loop gain"). Output CM 599 mV at tt.

## Output CM pulled down at full swing when hot

- Seen: the swing bench at ff_hot read an output CM as low as 461 mV while each output swung +-0.25 V.
- Cause: at 85 C the lvt |Vth| is near 0.25 V. With an output at 0.35 V the source of its CMFB sense device sat near 0.6 V, below the CMFB diode at 0.75 V, so that device left saturation and the CM loop lost its gain.
- Fix: the cmfb half of the loads and the CMFB diode were made four times wider, which brings cmfb near 0.6 V when hot. The swing bench now reads 585 to 603 mV at ff_hot.

## Output CM off by 15 mV after the load change

- Seen: 615 mV at all three corners.
- Cause: the CM loop gain seen at the loads is only about I/V (1.5 uA over the 0.25 V linear range, 6 uS), so every percent of ratio error between the tail, the fixed loads and the CMFB diode moves the output CM by about 4 mV. The tail runs about 3 % under its mirror ratio at its lower source-drain voltage, and the vbn unit about 3 % under 1.5 uA.
- Fix: the CMFB diode width sets the copy ratio and was chosen for the ratio the currents really have (W = 16 um then, and 32 um since the widening in "Output CM dipped at full swing on the extracted core"). The output CM is 600 to 603 mV at the three corners. The error is systematic, so it tracks across corners. Under mismatch it is not: the reject bench's 20 samples at tt gave 589 to 617 mV (sigma 6.8 mV), inside the vocm_mismatch row but with little margin. "Output CM under mismatch and the CM loop gain" finds the cause and halves the degeneration resistor, which raises the loop's Gm at the loads about 1.6 times.

## Summing nodes pulled down by the pseudo-resistor wells

- Seen: with ten series elements, each in its own floating n-well tied to its sum-side terminal (the plan's arrangement), the pseudores bench put sum 373 mV below fb at ff_hot. In the whole channel the summing nodes sat at 190 mV at tt, 0.2 mV at ss_cold and 229 mV at ff_hot, and the gain fell to 25 to 32 dB.
- Cause: every floating well leaks to the substrate (80 fA for a minimum well at 85 C, from the kit's n-well diode with its drawn area), and that current has to cross the string from fb. The drop grows with the square of the element count. At tt and cold the real leakage is tiny, but ngspice puts gmin (1e-15 S) across each well diode, and the string is then hundreds of TOhm, so the simulated drop is even larger. Lower gmin does not converge.
- Second attempt: elements on a replica gate bias (lvt, gate held a PTAT offset below a replica at the 0.6 V level). The string came out at 0.3 to 6 GOhm and fell by another factor of 50 with 0.3 V across, so it was dropped.
- Third arrangement: the elements sit in one n-well tied to fb, with their gates on fb. The output supplies the well leakage, so sum stays within 3 mV of the output level at every corner (sum_cm row, 600 to 603 mV). The price is that one p+ diffusion on sum sets R: 0.15 TOhm at ff_hot against the planned 1.15 TOhm, a high-pass corner near 3 Hz there, and a 0.4 dB loss of a +-0.25 V swing at 200 Hz when hot, from forward conduction of that diffusion on negative peaks. The pseudo_r row stays open, and the fourth attempt (below) moved the high-pass corner and the noise with the capacitor unit instead.

## ngspice's noise analysis with the pseudo-resistors

- Seen: the noise bench reported 14 mVrms, almost all of it from common-mode sources (the input tail, the bias mirrors) reaching the differential output. A forward .ac with a current injected at the tail gives 4e-17 V per pA at the output, so the adjoint solve, not the circuit, is wrong. It happens with any off MOS device between a summing node and an output at gmin 1e-14 and lower, and with the probe instances' floating inner nodes anywhere in the deck. A diode or a plain resistor in the same place is fine.
- Fix: the noise bench wires the channel from its blocks and puts a noiseless resistor in place of each pseudo-resistor, set to the small-signal R of two real instances at that corner. The probe instances are forward-biased hard after their operating point, so that they are well conditioned during the sweep. The pseudo-resistor share is the estimate 2kT/(pi^2 R Cin^2), root-sum-squared into vin_uvrms.

## The pseudo-resistor cell disagreed with its descriptions

- Seen: kf_pseudores held two pfet_01v8 elements in one n-well on fb, with no comment and no well diode, while the README, the review table and these notes spoke of eight elements and the kit's n-well diode.
- Cause: the cell was changed after those descriptions were written, and they were not changed with it.
- Fix: the cell is now one diode-connected element, because the second element changed R by 0.1 % at tt and at ff_hot (pseudores bench, `signoff sim signoff/kurvefront.toml pseudores --corner tt` and `--corner ff_hot`: 56.66 against 56.61 TOhm, 0.1491 against 0.1490 TOhm). Each size and connection has its reason beside the device, and the README, the review table and these notes describe that one element.
- The sum-side diffusion was given as a 0.29 um strip (ad = 0.1218 um^2), which cannot be drawn with a contact. At the drawn 0.36 um strip with its full perimeter, R at ff_hot is 0.131 TOhm instead of 0.149 (same bench and corner).

## Fourth pseudo-resistor attempt: a larger capacitor unit

- Seen: R at 0 V stays at 0.13 to 0.15 TOhm at ff_hot whatever the arrangement, because any p+ diffusion on a summing node is a junction whose zero-bias conductance lies across Cf. With the 0.4 pF unit the high-pass corner was 3.0 Hz at ff_hot and the pseudo-resistor noise 4.65 of the 5.56 uVrms there.
- Cause: reaching the planned 1.15 TOhm needs about eight such junctions in series, so floating wells, and a floating well must be fed against its substrate leakage through a forward junction. In ngspice gmin alone costs about 0.18 V per well at ss_cold, and Magic does not extract the well diode that the schematic would need.
- Fix: the gain is a count of units, so the unit grew from 14 um to 30 um square (0.4 pF to 1.82 pF at tt). The high-pass corner falls as 1/Cf and the pseudo-resistor noise as 1/Cin, and R is left as the one junction gives it. We swept the unit at ff_hot with the ac bench: 2.99 Hz at 14 um, 0.99 Hz at 24.4 um, 0.75 Hz at 28 um. With the drawn diffusion, 28 um gave 0.85 Hz, so we took 30 um, which gives 0.74 Hz. The noise at ff_hot was then 2.84 uVrms, of which the estimate is 1.08 (2.73 uVrms in the final full run). Each unit now has its top plate on the summing node, and the 650 fF wire estimate on each electrode stands for the bottom plates.
- Cost: 102 units of 900 um^2, about 0.1 mm^2 of MIM outside the core, and 91 pF on each electrode instead of 20 pF. Recovery of the summing nodes is slower by the same factor (next note). The pseudo_r row stays open with its four attempts listed in the row.

## Recovery of the summing nodes is slower with the larger unit

- Seen: in the recover case the summing nodes discharge through the forward junction of the pseudo-resistor. Their level after 5 ms rose from 891 to 919 mV at tt, from 1142 to 1186 mV at ss_cold and from 571 to 642 mV at ff_hot (recover bench, `signoff sim signoff/kurvefront.toml recover --corner X`, before and after the unit change).
- Cause: the junction's current at a given forward voltage is unchanged, and it now has to discharge 4.5 times the capacitance. The recovery time and the high-pass time constant are both set by R·C, so a lower corner brings a longer recovery with this element.
- Not fixed: only a fast-settle path (a switch across Cf at power-up) breaks that tie, and it comes after the specification stands. The recover row still holds the output CM (603 to 605 mV at every corner), and `make recovery` records the times (see the README).

## Output CM under mismatch and the CM loop gain

- Seen: the 20 mismatch samples of the reject bench put the output CM at 589 to 617 mV (vocm_mismatch, 580 to 620 mV), and after the bias change at 618.1 mV at worst.
- First attempt: doubling the DDA half tails to 2 uA with 125 kOhm between the sources, and doubling the CMFB diode to keep the copy ratio, left the spread unchanged (589.96 to 617.84 mV). It could not have helped. The loop gain at the loads is the DDA's Gm/I times the CMFB half's current, and the wider diode halved the copy ratio that the larger Gm had gained.
- Second attempt: three quarters of each load on cmfb (W 18 um) and a quarter on vbn (W 1.5 um), with the diode unchanged, which raises the loop gain at the loads 1.5 times. The spread narrowed to 587.2 to 607.8 mV. The idle CM moved to 595 mV at tt, though, and the swing bench read 578.3 mV at ff_hot (vocm_swing, at least 580), with pm_cm down to 65 deg. These runs used `signoff sim --schematic` on a copy of the tree.
- Not adopted: the load split stays at half and half. Recentring the second attempt needs a new diode ratio and more swing margin in the DDA, and the drawn core was already being laid out around the present loads.
- Third and fourth attempts, after the cmfb loads and the diode were widened (below): the degeneration resistor at 180 kOhm and at 125 kOhm, which raises the DDA's Gm about 1.3 and 1.6 times, gave 591 to 615 mV and 591 to 612 mV over the 20 samples (`signoff sim signoff/kurvefront.toml reject --schematic --corner tt` on a copy of the tree), and pm_cm fell to 61.7 deg at ff_hot with 125 kOhm. The DDA pairs at four times their area (W 40 um, L 4 um) gave 592 to 622 mV.
- Where that left it: the comparison was wrong. Its baseline was the extracted core's range, while the attempts ran on the schematic, whose own range at tt is wider (587 to 621 mV over 200 samples). Twenty samples could not show a change of that size either.
- Analysis: a run that drew mismatch in one device at a time (the kit's Vt mismatch, the only mismatch it models, on the schematic at tt) and summed the squares predicted sigma 7.57 mV against 7.56 mV over 200 samples. The tail (Xtail) and the vbn mirror of kf_bias (XP3, which sets the fixed half of the loads) each give 35 % of the variance and the four CMFB half tails about 19 %, the DDA pairs 5 %, XN3 and the CMFB diode less. Every large term is a mirror current error, which the CM loop turns into an output CM error divided by its Gm at the loads, so the spread does follow the loop gain.
- Fifth attempt, adopted: the 125 kOhm degeneration of the fourth attempt, now judged on 200 samples. `make mismatch` (200 fixed-seed samples at tt, extracted core) gives 588.9 to 615.1 mV, sigma 5.14 mV, against 584.9 to 624.0 mV and sigma 7.5 mV with 250 kOhm. On the schematic the same samples stay within 587.4 to 614.3 mV at ss_cold and ff_hot too (`signoff sim signoff/kurvefront.toml reject --schematic --samples 200 --corner ss_cold,ff_hot` on a copy of the tree). The price is pm_cm, 62.3 deg at ff_hot (at least 55), and an output CM over the +-0.25 V swing of 596.4 to 612.5 mV (vocm_swing), both from the run of every bench at tt, ss_cold and ff_hot on the extracted core; with 250 kOhm the schematic read 70.5 deg and 599.7 to 604.8 mV.
- Not adopted: the vbp mirror unit and every copy at four times their area (W 16 um, L 8 um) took sigma to 4.5 mV on the schematic, and to 3.3 mV together with the 125 kOhm degeneration, but moved the idle CM to 599.1 mV at tt and 596.1 mV at ff_hot and the swing CM to 589.1 mV at ff_hot, and it needs the mirror row of the drawn core laid out again. XP3 alone at W 24 um, L 8 um gave sigma 4.5 mV but moved the idle CM to 585.7 mV at tt and 573.3 mV at ff_hot (vocm, at least 580), because the longer device no longer shares the unit's channel-length effects.

## Pole splitting with the chosen Cc

The second stage was sized for an aperiodic closed-loop step by the rule of the Lectures 10 and 11 notes, section "Implementation 2 (frequency compensation)": tau2 < tau1/(4 |beta A|). From the operating point of the channel at tt with the final cells (gm, gds and capacitances of the stage-1 and stage-2 devices, printed by a device-probe deck run with `signoff sim --schematic`, and worked out with the formulas in the table):

| quantity | value |
|---|---|
| gm1 (one side of the pair) | 52.8 uS |
| rout1, A1 | 2.52 MOhm, 133 |
| gm2, rout2, A2 | 64.9 uS, 2.28 MOhm, 148 |
| beta = Cf/(Cin + Cf + Cp) | 1/53.3 (Cp 4.3 pF) |
| Cc | 4 pF |
| tau1 = A2 rout1 Cc | 1.49 ms |
| tau2 = (C1 + CL + C1 CL/Cc)/gm2 | 109 ns (CL 6.8 pF, C1 97 fF) |
| abs(beta A) | 368 (51.3 dB) |
| tau1/(4 abs(beta A)) | 1011 ns, 9.3 times tau2 |
| Q | 0.16 |

The smallest Cc that meets the rule is 4 beta gm1 CL/gm2 = 0.42 pF. The chosen 4 pF leaves the closed-loop bandwidth at 29 to 53 kHz, far above the 2 kHz limit, and buys a step with no overshoot at every corner (step bench).

## Bias reference off its design equation

- Seen: the first kf_bias gave I·R = 1.32·UT·ln 8, with XN1 at an inversion coefficient near 0.2 and I/(gm·UT) = 1.74, and the current moved by -24 % and +35 % over the corners.
- Cause: XN1 (W/L 5) sat in moderate inversion, and the XN2 bulks were on vss rather than on their sources, so I·R followed neither UT·ln N nor n·UT·ln N.
- Fix: XN1 and the eight XN2 are L = 0.5 um, W = 125 um (W/L 250), and the XN2 sit in a p-well over deep n-well tied to vr, so that each half of the pair has its bulk on its own source. The pair stays NMOS, because pfet_01v8 reaches an inversion coefficient of 0.1 only below about 20 pA per square at ss_cold, tens of thousands of squares at 1 uA.
- Check: the bias bench (`signoff sim signoff/kurvefront.toml bias --corner X`) prints I·R/(UT·ln 8) beside n from the device, I/(gm·UT) of XN1, and n_weak from a replica of the same geometry at 10 nA.

| corner | i_ref_ua | I·R/(UT ln 8) | n of XN1 | n_weak | inversion coefficient |
|---|---|---|---|---|---|
| tt | 1.000 | 1.530 | 1.535 | 1.452 | 0.060 |
| ss_cold | 0.735 | 1.474 | 1.541 | 1.454 | 0.064 |
| ff_hot | 1.388 | 1.580 | 1.537 | 1.453 | 0.062 |

- I·R now follows n, within 5 % of n_weak plus a supply term of about 2 % over 1.62 to 1.98 V from the drain voltages of the pair. The current still moves by -26.5 % and +38.7 %. That is the design equation itself, because UT moves by -15.7 % and +19.3 % and res_high_po by +10.6 % and -11.2 %. The larger XN2 drains put about 0.4 pF between vbp and vr, so supply_1mhz fell from 69.6 to 64.7 dB and psrr from 97.4 to 92.8 dB, both far inside their limits.

## Output CM dipped at full swing on the extracted core

- Seen: the first full `signoff run signoff/kurvefront.toml` with the extracted core read vocm_swing at 578.8 mV at ff_hot (at least 580), against 584.9 mV on the schematic (`signoff sim signoff/kurvefront.toml swing --corner ff_hot --schematic`).
- Cause: at 85 C an output at 0.35 V puts the source of its CMFB sense device only a little above cmfb, so that device nears the edge of saturation. The drawn diode and cmfb loads are stacks of narrow W = 2 um units, whose narrow-width threshold most likely lifted cmfb further, since the schematic has one wide device each.
- Fix: the cmfb loads and the CMFB diode doubled in width to W 24 um and 32 um (units of W = 4 um in the layout), which keeps their 3/4 ratio and lowers cmfb. The swing bench now reads 597.7 to 606.6 mV over the three corners on the extracted core, pm_cm is at least 70.8 deg, and the 20-sample vocm_mismatch spread narrowed to 592 to 615 mV, because the wider loads match better. The taller stacks needed a p-tap across each one halfway up, so that no n-diffusion is more than 15 um from a tap (Magic's LU.2).

## Low-frequency tone needs a long settling time

- Seen: a 5 Hz tone at +-0.25 V per output read 7.3 % THD and a gain 1.14 dB low at ff_hot after 1.2 s, while the small-signal high-pass time constant there is about 0.2 s.
- Cause: on the negative output peaks the pseudo-resistor's junction conducts, and the rectified current moves the summing nodes and the output DC until forward and reverse conduction balance. That settles with a time constant near 8 s when hot, set by the reverse conduction.
- Fix: the lowtone bench settles for 40 s before its 0.4 s window. THD is then 0.81 % at ff_hot and 0.13 % at tt, and the full-swing gain is within 0.042 dB of the small-signal gain at every corner (lowtone bench, full run). At tt THD was still falling at 40 s, so that figure errs high.

## Model fit of the OTA input admittance

- Seen: the first model bench stopped at tt with an input-admittance fit error of 29 %, all of it below about 30 Hz, where the measured admittance had a real part near 0.4 nS.
- Cause: in the open-loop deck the pseudo-resistors stay across the outputs, as in the channel, and the output swings A times the input, so each pseudo-resistor draws (1 + A)/R from its summing node. With A = 19,900 and R = 50 TOhm that is the 0.4 nS.
- Fix: the input fit has a third term, a conductance times (1 + A) with A taken from the same sweep. The fit error is now under 0.1 % at every corner, and the conductance that it returns is a second reading of the pseudo-resistor at the channel's operating point, within 1 % of the swept R at each corner (r_loop_tohm beside r0_swept_tohm in the model bench).

## Long model records rang under the trapezoidal rule

- Seen: in the first offset-step records on the model, the differential output rang by about 8 mV once ngspice's steps had grown to seconds, and the -0.3 V step seemed to settle 10 mV away from its level before the step (`make records`).
- Cause: the trapezoidal rule does not damp the OTA's poles at 100 Hz and 2 MHz when the step is many of their time constants long, so the error of each step survives as a ringing.
- Fix: every transient deck of the model (model/decks/record_*.sp) runs with `option method=gear`. The ringing is gone, and every step record returns to its level before the step.

## Model outputs passed their fitted limit

- Seen: the offset-step records of `make records` peaked at +-1.88 V at tt, +-1.70 V at ss_cold and +-1.04 V at ff_hot, beyond the limits fitted from the open-loop DC sweep (+-1.80, +-1.62 and +-0.96 V).
- Cause: the clamp on the first pole state did not scale with a0, so a0 times the large input of a 0.3 V step pushed the state well past the limit, and the outputs followed it.
- Fix: the clamp is a0 times two exponentials of width 5 mV at +-vsat, so even a0 times a large input moves the state only a few millivolts past the limit. The same records now peak at +-1.79, +-1.62 and +-0.97 V, inside the fitted +-1.80, +-1.62 and +-0.98 V (`make records` and the model bench in `make datasheet`, after the CMFB change).

## ECG record distorted when hot

- Seen: the 10 s ECG record of `make records` misses 50 times its input by 7.27 mV rms (14.5 % of the R wave) at ff_hot, against 0.45 mV at tt and 0.055 mV at ss_cold.
- Cause: the high-pass corner at ff_hot is 0.75 Hz. That meets its stretch limit of 1 Hz, but it differentiates the slow P and T waves, so the baseline dips by up to 19 mV after each beat.
- Not fixed: it needs a larger pseudo-resistor R when hot, which is the open pseudo_r row. doc/records.md records the failure.

## A restore device that rang, and one that emptied the summing nodes

The restore path had to move the 48.5 pC of a summing node (Cin + Cf over 0.52 V) within the 50 ms of restore_powerup at ss_cold, where the device sees only Vsg = 0.6 V (fb at the output level, sum near 0 V), and keep both loops at 45 deg or more with the restore held high at ff_hot. The runs below were made on the schematic with `signoff sim` on copies of the tree: a loop deck with restore_gate held at vss, and a power-up deck (10 us ramp, restore held throughout).

- Seen, first: a pfet_01v8_lvt of W 0.42, L 1 across each element gave a differential-loop phase margin of 20.0 deg at tt and 15.0 deg at ff_hot with the restore held high.
- Cause: with the device on, the feedback factor rises towards 1 below 1/(2 pi R_on (Cin + Cf)) and falls back to Cf/(Cin + Cf) above 1/(2 pi R_on Cf). Between the two the loop gain falls at 40 dB a decade, and with R_on near 150 kOhm at ff_hot (6.9 uS at Vds = 10 mV) the crossing sat in that stretch. The margin returns only once the zero 1/(2 pi R_on Cf) lies below the normal crossing, 28 to 54 kHz, so R_on must be at least a few MOhm at ff_hot.
- Length sweep of the same device (phase margin at ff_hot, then the time for the summing-node CM to reach 500 mV at ss_cold): L 4, 33.2 deg; L 8, 45.9 deg and 10.9 ms; L 12, 54.1 deg and 18.1 ms; L 16, 59.9 deg and 25.4 ms. The current at Vsg = 0.6 V spreads 58 times from ss_cold to ff_hot, so one length trades the two limits against each other.
- Seen, second: an nfet_01v8 across Cf, eight L 20 devices in series with the gate at vdd during a restore (W 0.42 in the loop deck, W 0.5 in the others, since the W 0.42, L 20 bin fails at ss), gave 56.5 deg at ff_hot and reached 500 mV in 0.58 ms at ss_cold, because its Vgs at power-up is the whole supply. With its gate at vss, though, the dc bench put the summing-node CM at idle at 16 mV at tt, 259 mV at ss_cold and 33 mV at ff_hot (sum_cm, at least 500 mV).
- Cause: its n+ diffusion on sum is a junction to the substrate. Its reverse current pulls the summing node down, and the element can return it only through its own reverse-biased junction, so the node settles where the two leakages balance.
- Fix: the pfet_01v8_lvt, which shares the element's sum-side strip in the fb well and so adds no junction, first at L 16 (60.0 deg at ff_hot with the gate at vss) and then at L 11 (the note after next). A weaker last phase is not needed, so the restore logic drives one line per channel. Held off (gate at vdd), it leaves R at 0 V to the junction (next note).

## A restore device with no source junction in the schematic

- Seen: with the restore device in place and held off, the pseudores bench read R at 0 V as 3.24 TOhm at tt and 2.90 TOhm at ss_cold, against 50.2 and 978 TOhm before, and the channel's high-pass corner moved from 1.7 to 27 mHz at tt. The extracted core, with the same devices, read 101 TOhm at tt.
- Cause: the schematic counted the shared strip in the element alone and gave the restore device as = 0 and ps = 0. With no saturation current BSIM4 falls back to a conductance set by gmin, about 3.5 TOhm whatever the temperature; with as = 0.001 um^2 the same device reads 997 TOhm.
- Fix: each device takes half of the strip, as Magic's extraction splits it (as = 0.08715 um^2, ps = 0.835 um). The strip is 0.415 um wide, because Magic's lvtn.3b needs 0.415 um between a standard gate and an lvt gate across a strip. It has two trench edges where the old end strip had three, so R at 0 V is now 94.6, 497 and 0.292 TOhm at tt, ss_cold and ff_hot on the schematic (pseudores bench), the high-pass corner 0.91 mHz, 0.16 mHz and 0.333 Hz (ac bench), and the pseudo-resistor noise estimate at ff_hot 0.73 uVrms (noise bench), all with `signoff sim --schematic`.

## Wiring of the redrawn core

- Seen: in the first redraw the restore_gate line along the top ran 6.6 um from the upper row's d1p bus and coupled 0.47 fF to d1p and none to d1n. The first pass also ran vdd and vbp to the west edge only, across the d1p trunk, strapped the guard rings to vss on the east only, and took sumn up to the north edge 0.5 um from the d1 trunk, which added 1.9 fF from sumn to d1p.
- Cause: Magic couples wires of the same layer up to its 8 um side halo, so any route drawn on one half only loads that half.
- Fix: the restore line keeps at least 8 um from every d1 bus, the west runs continue to the east edge, a vss strap is drawn on each side, and each summing-node riser leaves from its own pseudo-resistor's sum strip. The extracted d1p and d1n wiring is 115.20 and 115.41 fF (113.95 and 111.42 fF before), and restore_gate couples 0.383 fF to each summing node, matched within 0.0002 fF.

## A restore device too weak for power-up at ss_cold

- Seen: with the restore device at L 16 and the real kf_satdet, the power-up deck at ss_cold (10 us ramp, restore held until sat has been low for 5 ms, 40 ms after the supply reaches 1.62 V at the latest) released the restore with the summing-node CM still at 0.41 V, below the 0.5 V edge of restore_powerup, and the channel never amplified in the record.
- Cause: the length sweep of the first restore note measured the time to 500 mV, but sat falls only once the CM clears kf_satdet's lower trip (443 to 446 mV) and the logic then waits its clear delay, so the device must bring the node up well inside the limit. At ss_cold its current at Vsg = 0.6 V falls with length, and L 16 takes more than 40 ms.
- Sweep on the schematic with the real kf_satdet and the 5 ms clear delay (t_amplify at ss_cold, 10 us and 10 ms ramps): L 8, 27 and 25 ms; L 10, 35 and 32 ms; L 12, 42 and 40 ms; L 16, not amplifying at the 40 ms release.
- Fix: L 11, which balances the two limits. On the extracted core (`signoff sim signoff/kurvefront.toml restore_step restore_recover loop restore_powerup --corner tt,ss_cold,ff_hot`, 2026-12-25) restore_pm is 52.3 deg at ff_hot and restore_powerup 35 and 37 ms at ss_cold. kf_core signs off PASS with the device redrawn at L 11 (`signoff run signoff/kf_core.toml`).

## A power-up run that stalled at ff_hot

- Seen: the first restore_powerup bench, with the 10 us and the 10 ms ramp on two channels in one deck, finished at tt and ss_cold in about a minute, and at ff_hot on the extracted core ran for tens of minutes without reaching the end of its first pass. Scratch copies of its ff_hot deck showed 0.5 ms of the fast channel alone in 1.5 s, and 0.1 ms of the slow channel alone in 34 s at 20 ns steps. gmin of 1e-13 to 1e-11 and an rshunt of 1e12 Ohm did not help under the trapezoidal rule. Gear's method ran 12 ms of each channel alone in 8 s, but the two channels together still crawled, and the slow channel alone crawled again in the bench's own deck (1 ms in 305 s).
- Cause: a saved stretch of the slow channel showed the six inner nodes of kf_satdet's two upper-CM diode stacks (four nfet in series, each node between two devices that are off while the supply is near 0 V) reversing direction at about half of all time points, with values under 1 mV. The integration rings on nodes that have almost no conductance, and small changes of the step history decide whether it starts.
- Fix: each ramp is its own deck (restore_powerup and restore_powerup_slow, with a row each), and both run with Gear's method of order one, backward Euler, which damps the ringing (the slow deck at ff_hot in 33 s). With gmin 1e-12 or an rshunt of 1e12 Ohm under second-order Gear the slow deck at ff_hot gave the same 9 ms. Backward Euler was kept because it adds no conductance. The cell is unchanged.

## Long bias copies in kf_satdet did not scale with W/L

- Seen: a single pfet_01v8 of W 0.5, L 20 on vbp carried 44 nA at tt, where the unit mirror (W 8, L 4, 1 uA) scaled by W/L gives 12.5 nA; 45 nA at ss_cold and 52 nA at ff_hot (operating-point deck with kf_bias on the schematic).
- Cause: vbp holds the unit in moderate inversion, and the L 20 device's threshold is lower than the L 4 unit's, so the copy does not follow the W/L ratio.
- Fix: every tail and reference in kf_satdet is a series stack sized from simulation. Four W 0.5, L 20 devices carry 10.3, 10.4 and 12.1 nA at tt, ss_cold and ff_hot, and four W 2, L 20 devices 18, 15 and 23 nA, far less spread than vbp's unit (0.74 to 1.39 uA).

## The upper CM detector held itself tripped

- Seen: in the first satdet bench sat sat at 1.8 V at tt with every input inside its window, from the operating point on. At ss_cold the run stopped with "Pclm = -0.0043 is not positive" on the hysteresis device (nfet_01v8, W 0.42, L 20).
- Cause: hysteresis came from one extra mirror copy switched in by sat. A single L 20 device carries about as much as the two-device copy stack it joined, so with sat high the current needed to hold the trip dropped below its idle value and the state held itself. The W 0.42, L 20 nfet bin is the one that kf_bias already avoids.
- Fix: the upper detector's hysteresis moved into pair A's degeneration: a switch shorts one of the four resistor units while sat is high and is open at idle, so the two pairs match exactly at the trip. The other detectors add a half-strength copy (two W 1, L 20 units in series) while sat is high; a full unit had given 36 to 46 mV of hysteresis, the half-strength copy gives 23 to 29 mV (satdet bench, schematic).

## Upper CM trip of kf_satdet spread under mismatch

- Seen: with 20 um2 half tails (two W 0.5, L 20 in series), lvt inputs of W/L 1/4 and 40 um2 mirror stacks, the upper trip spread from 732.8 to 783.5 mV over 20 mismatch samples at tt (sigma about 13 mV), against the 700 to 800 mV row (decks with the kit's mismatch switch, seeds 1 to 20).
- Cause: at the trip each pair carries 0.15 V of input and is steered by more than half of its tail, so by our estimate a current error e in a half tail moves the trip by about e x 0.3 V, and an error in the reference or the mirror by about twice that. The 20 um2 stacks have an estimated 1.5 % current sigma.
- Fix: half tails, reference and mirror stacks of four W 2, L 20 devices (160 um2), and inputs of W/L 2/4 (19 fF on each summing node in all). `signoff sim signoff/kurvefront.toml satdet --corner tt --samples 20` gives 747.5 to 771.9 mV (sigma 6.5 mV).

## The satdet deck lost its transient vectors

- Seen: all three runs of the first satdet bench ended with "vector failed is not available" and no figures.
- Cause: the .ac for the summing-node capacitance ran after the transient and made the ac plot current, so the control block no longer reached the transient's vectors.
- Fix: the .ac runs first.

## Model bench stopped on kf_satdet

- Seen: `signoff sim signoff/kurvefront.toml model` stopped at the channel decks with "unknown subckt ... kf_satdet", once kf_channel held the detector.
- Cause: a command bench gets only the cells its `cell` list names, and the model bench and the record benches listed kf_core and kf_bias.
- Fix: those benches list kf_satdet too (signoff/kurvefront.toml, long/kurvefront.toml).

## OTA noise deck returned nonsense with the restore devices off

- Seen: the model bench read 314 uVrms at tt and 26.7 uVrms at ss_cold from model/decks/ota_noise.sp, against 2.80 uVrms at ff_hot: the known failure of the adjoint noise solve with off pseudo-resistor devices in the circuit, which the restore devices held off made worse.
- Fix: ota_noise.sp holds restore_gate at vss, so the restore devices are on. The deck's 1 F couplings hold the summing nodes, so their conductance does not reach the OTA's noise; at ff_hot, where both solves work, the densities with the devices on and off agree within 0.1 % from 0.1 Hz to 10 kHz (scratch run in the model bench's ff_hot folder, kf_core schematic).

## A plain EKV law missed the restore device by up to 1.8 times

- Seen: EKV with a fixed specific current, threshold and slope factor, fitted to the restore sweeps, put R 1.4 to 1.8 times too low with the output at 0.6 V and 1.4 times too high at vdd. The device's conductance grows faster with gate drive than any fixed specific current allows, with body effect or a polynomial pinch-off voltage alike.
- Fix: the specific current grows as exp(thr Vout), thr 0.55 to 0.80 /V. Currents above 1 nA follow the sweeps within 1.21 to 1.33 times (restore_worst_ratio of the model bench; figures of the current tree in doc/records.md).

## The junction law could not follow the sweep past -1.2 V

- Seen: with the model's sweep extended to -(vdd + 0.2), the reverse current of one element rises about 200 times from -1.2 V to -2.0 V (to 3 pA at tt), while the fitted saturation current and linear leak stop near 1.3e-14 A.
- Fix: a reverse conduction term irev (exp(-V/vrev) - 1), vrev 0.11 to 0.16 V. The law follows the sweep over +-(vdd + 0.2) V (junction_worst_ratio of the model bench), and the step record stops with an error if it runs past the sweep.

## Impulse test missed where the element goes nonlinear

- Seen: the impulse bench missed the displacement at ss_cold (113.8 uV against at most 100 uV) with a small-signal corner that would leave 49.3 uV, and through the 51 kOhm || 47 nF electrodes the slope missed at tt and ss_cold (361 and 402 uV/s against at most 300) (impulse bench on the kf_core schematic before the restore devices had their source junction; figures of the current tree in doc/records.md).
- Analysis: the 3 mV pulse moves each output by 75 mV, more than twice n UT, so during the pulse one element of each pair conducts several times harder and the droop is 1.8 (tt) to 2.3 (ss_cold) times the linear one; a 0.3 mV pulse on the model leaves the linear 1.69 %. The electrode slope is the doublet of each electrode network with Cin (0.2 % of every edge, 2.4 ms).
- Not fixed: the displacement needs an element that stays linear over +-75 mV, or a larger R. The impulse rows are stretch rows on the generator-fed channel, and doc/records.md records both.

## Offset step leaves 2 to 3 mV after the restore

- Seen: after the restore, the model's step records sit 2.0 to 3.1 mV off at tt and ss_cold for seconds, and the transistors at ff_hot show the same 2.0 to 2.4 mV at 30 ms (records run on the kf_core schematic).
- Analysis: the electrode network still settles with its 2.4 ms when the restore ends 6 ms after the step. It stays inside the 5 mV band for a 0.3 V step, but a larger step or a shorter restore would leave it outside.
- Not fixed here: a longer restore, or one that ends once the inputs have settled, is the restore logic's choice.

## sat falls before the detection delay ends after a rising step

- Seen: in the restore_step bench (extracted core), after the +0.3 V step sat rises within 16 us and falls again 0.18 ms after the step at tt and 32 us after it at ff_hot, before the 1 ms detection delay ends. At tt outp stays at the 1.8 V rail while outn comes back to 0.20 V; at ff_hot the outputs settle at 0.82 and 0.37 V, 0.45 V apart, and would return only with R Cf (0.47 s). The falling step holds sat high until the restore at every corner, and so does the rising step at ss_cold.
- Cause: the element's forward junction pulls the summing node back within microseconds until the low output is just above the low-side detector's release (about 0.18 V). The other output can stay at the rail, so one output below vcm/4 does not mark every saturated state, and at ff_hot neither output is past a threshold while the channel is 9 mV off at its input.
- Fix: kf_satdet holds sat until the inputs have been back in range for 2.2 to 2.6 ms (satdet_hold). In restore_step sat now stays high for 2.13 to 3.60 ms after it rises, in both step directions at every corner, and kf_restore, which waits for its synchronised sat to stay high for 33 cycles, restores after both steps in the co-simulation run.

## A latch on the hold of kf_satdet set itself within one time step

- Seen: with a regenerative pfet on the hold node, restore_step at ff_hot dropped sat 0.14 ms after the restore began, 1.14 ms after sat rose. The node went from 0 to 1.5 V in a single 3.5 us step as the reset switch opened.
- Cause: the reset switch with 3.6 pF is a 50 ns node against 5 us steps. The trapezoidal rule rang on it, and the latch offered the solver a second solution. Gear's method showed no jump.
- Fix: the hold has no latch, only two inverters.

## The reset switch alone left charge on the hold node

- Seen: without the latch, restore_step at ff_hot held sat 0.7 ms longer than the hold allows, with the hold node at -0.32 V after the switch opened. With 0.5 MOhm in series, a jump of +0.06 V at tt shortened the hold by 0.25 ms.
- Cause: the trapezoidal rule rang on the stiff switch node, and the switch froze the ringing into the hold node as it opened.
- Fix: 1 MOhm of res_high_po in series with the switch (3.6 us at tt). A 25 us excursion still gives 96 to 98 % of the hold after a long detection.

## The whole-circuit run stepped from a 30 mV offset

- Seen: in the first run of the channel with its restore logic in co-simulation (tt), the output sat 30.5 mV off after the power-up restore, and after the -0.3 V step the restore brought it back to -3.2 mV, so the step never returned within 5 mV of its level before.
- Cause: the 200 Hz tone that the power-up figure needs was at 0.6 mV differential when the power-up restore ended, and the release takes the input of that instant as the new zero. The offset then leaves only with R Cf (165 s at tt).
- Fix: the tone ends at 55 ms, a 100 us request then restores the channel with no signal present, and the step comes 14 ms later, so it starts from a settled output. The request path of the logic is exercised on the way.
- Seen next: the +0.3 V step back, 20 ms after the -0.3 V step, settled 5.5 mV from its level before (tt), because each restore leaves 2 to 3 mV of the electrode network's settling, with the sign of the step, and the second step started from the first one's.
- Fix: a second request before the second step, so that each step starts from its own restore. The row restore_returned holds that each step comes back within the 25 ms it reads, since a t_return_ms read to the end of that record would lie under the 50 ms limit.

## The logic counted twice as fast in co-simulation

- Seen: in the first co-simulation runs the power-up restore ended 2.5 ms after the clock started at tt, where T_CLEAR is 5 ms, and at ss_cold it ended at 24.5 ms with sat still high and the summing nodes at 413 mV, so the channel never amplified.
- Cause: the adc_bridge read the clock's edge as unknown between its two thresholds (30 and 70 % of the supply), and Icarus takes both 0 to x and x to 1 as rising edges, so every counter ran at twice the clock rate.
- Fix: one threshold at half the supply for every input bridge.

## kf_restore in Icarus: per-channel bit selects

- Seen: Icarus 13 printed "sorry: constant selects in always_* processes are not fully supported" for `sat_sync[ch]` and `enable_sync[1]` inside the channel's always_comb.
- Cause: Icarus makes such a process sensitive to the whole vector.
- Fix: each channel reads its synchronised sat through a wire of its own (`saturated`), and the synchronised enable is the wire `enabled`. The compile is clean in Icarus (-Wall) and in Verilator's lint (-Wall).

## An unknown-output check that failed on known outputs

- Seen: the first testbench run reported an unknown output at every falling clock edge, while a probe of the same nets showed 0 and 1.
- Cause: in Icarus 13, `$isunknown` of a concatenation such as `{restore, busy}` returns 1 even when every bit is 0 or 1.
- Fix: the check uses the reduction XOR, `(^{restore, busy}) !== 1'bx`, which catches X and Z alike.

## Testbench scenarios that could not tell a wrong design from a right one

- Seen: of 18 hand-made mutants of kf_restore, two passed the testbench with the small counts: a request that does not restart a running restore, and a request in power-up that ends the power-up restore after T_RESTORE.
- Cause: with T_RESTORE = 8 the request in the restore came at half the restore, so the restarted restore began on the very edge where the first one ended. In the reset scenario the request's end came after channel 0's clear count in both count sets.
- Fix: the request comes a quarter of the way into the restore, and channel 0 clears T_RESTORE periods later. All 18 mutants now fail both the small-count and the product-count run (1 to 5103 failed checks each).

## A reset test on the RTL that missed registers without reset

- Seen: with the power-up counter, the channel state, the request timer or a synchroniser left without a reset, the reset test on the RTL read no unknown output or almost none.
- Cause: an if statement takes its else branch on an unknown condition, so an unknown counter never reached the outputs in RTL simulation.
- Fix: the reset test also runs on a netlist that yosys synthesises from the same RTL (generic cells from its simcells.v), where an unknown propagates through the gates, and its first round holds the inputs, with request low, for twice the longest sequence. On the netlist those mutants give 18 to 38151 unknown samples. The channel counter and the enable synchroniser without a reset read 0 in both views and are harmless: the counter is loaded on the first edge because the synchronised sat starts high, and enable is not read until power-up ends.

## OpenSTA stopped on the fanout count

- Seen: the per-corner timing session of flow/run.sh stopped with signal 11 in `sta::CheckFanouts::check`.
- Cause: `sta::max_fanout_violation_count` with no fanout limit in the Liberty or the SDC.
- Fix: the electrical count is slew and capacitance only; sky130_fd_sc_hd sets no max_fanout.

## Flow time

- Seen: the first flow took 4 min 15 s and about 11 min of CPU, 116 s of it in timing-driven global placement.
- Cause: NUM_CORES defaults to every core, and timing-driven placement iterates on a design whose worst setup slack is 24 us.
- Fix: NUM_CORES = 2 in flow/run.sh and GPL_TIMING_DRIVEN = 0 in flow/config.mk. The flow now takes about 2 min.

## Product counts of kf_restore

The counts come from the restore benches (extracted core, `signoff sim signoff/kurvefront.toml restore_step restore_powerup restore_powerup_slow restore_recover --corner tt,ss_cold,ff_hot`, 2026-12-25).

- T_DETECT, 33 cycles (1.0 ms). sat rises within 16 us of a step at every corner and, with the hold of kf_satdet, stays high at least 2.13 ms, so any detection delay up to about 2 ms is seen. 1 ms lets a short excursion that clears by itself (the hold is then 2.2 to 2.6 ms) still be restored, while staying short against the 50 ms of restore_return. The channel is blanked from the step until the release, T_DETECT plus T_RESTORE, so the returns read 6.01 to 6.08 ms (full run of 2026-12-25 with the return counted to the release).
- T_RESTORE, 164 cycles (5.0 ms). The summing nodes are back within 0.2 ms of the restore's start, and the rest lets the electrode network (51 kOhm with 47 nF and Cin, 2.4 ms) settle, which leaves 2 to 4 mV at the output after the release (doc/records.md), inside the 5 mV band. A shorter restore leaves more.
- T_CLEAR, 164 cycles (5.0 ms), and T_POWERUP, 1311 cycles (40 ms). At ss_cold sat falls 28 to 30 ms after a power-up from 0 V, and the release must come late enough for the summing nodes to pass 500 mV and early enough to amplify within 50 ms; the benches give 37 and 40 ms there. 40 ms caps a start whose sat never clears below the 50 ms limit.
- T_HOLDOFF, 66 cycles (2.0 ms). After a restore the hold of kf_satdet can keep sat high for up to 2.6 ms after the inputs return; the inputs return within 0.2 ms of the restore's start, so sat is low again long before the restore ends, and 2 ms of hold-off leaves margin against a second restore from the same event.

## The lowtone bench at its time cap

- Seen: a whole CI run on a machine shared with other simulations ended SIGNOFF FAIL, because lowtone had not finished within its 30-minute cap at any corner. Alone it took 29 minutes of CPU at each corner.
- Cause: the deck forced a 100 us step over the 40.4 s record of two channels, 404,000 steps, ten times finer than the 5 Hz tone needs.
- Fix: a 1 ms step, 200 points a period of the tone. The measurement resamples the window with a cubic spline instead of straight lines, because straight lines between 1 ms points read a 50 Hz harmonic 0.5 % low, against 0.001 % for the spline (a synthetic record). At ff_hot the bench took 3 min 15 s and read -0.0913 dB and 0.432 % THD, against -0.092 dB and 0.43 % at the 100 us step. In the full run of 2026-12-25 it took 206 to 261 s a corner.

## A return figure that counted the restore's start

- Seen: restore_return and restore_step_return read 1.04 to 1.18 ms, while the channel does not amplify until the restore is released about 6 ms after the step.
- Cause: the restore pins the output near its level before the step, so the output entered the 5 mV band as soon as the restore began and the figure stopped there.
- Fix: the restore benches, the co-simulation run and the model's offset-step records count each return until the last restore after the step has ended, and until the output stays within the band after it. The returns now read 6.01 to 6.08 ms, the blanking time T_DETECT plus T_RESTORE and the clock's synchronisation.

## A power-up bench that released a restore the logic would hold

- Seen: at sf, -20 C, 1.62 V the first run of restore_powerup kept sat high for all of its 60 ms, and the second run released the restore 5 ms after the supply came up.
- Cause: the deck took a failed measure of sat's last fall as sat low from the start, while the restore logic holds the restore to T_POWERUP (40 ms) when sat never clears.
- Fix: a sat still high at the end of the first run now releases the restore at the 40 ms limit, as the logic does. The channel still never amplifies at that corner, because the restore device lifts the summing nodes only to 234 mV by then (doc/crossings.md).

## Output CM at full swing at the fs corner when hot

- Seen: the swing bench at fs, 85 C, 1.98 V read an output CM of 560.6 mV on the extracted core and 570.0 mV on the schematic (580 to 620 mV).
- Cause: the CMFB sense device of the low output (0.325 V) has its source at 0.690 V and its drain, cmfb, at 0.634 V, so it leaves saturation. The DDA's transfer loses its symmetry, and since the CM loop holds the DDA's output current, the output CM dips at every peak. The same fault was cured at ff_hot by widening the cmfb loads ("Output CM pulled down at full swing when hot"); at fs the NMOS devices are slow, so cmfb sits 41 mV higher than at ff_hot.
- Tried on the schematic, not adopted: sense and reference devices of W 6 um (581 mV at fs_hot, but 1.8 times the output CM spread under mismatch), and the cmfb loads and diode twice as wide (591 mV at fs_hot, but 624 mV at fs, -20 C, 1.62 V, which read 621 mV on the schematic and 612 mV on the extracted core before the change). Listed in `signoff/pending` and doc/crossings.md.
