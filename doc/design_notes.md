# Design notes

Each entry is a design failure met while building the channel, with its cause and fix. The runs named are `signoff sim` runs of the bench at the corner given, on the schematic.

## Both outputs latched at vdd

- Seen: the first operating point of the whole channel at tt settled with outp, outn, sump and sumn at 1.8 V and every stage off. With the CM steering pair removed, the recover bench still reads 1800 mV at tt.
- Cause: when the summing nodes rise (a CM step at the electrodes, or a start from a high state), the input pair turns off. The fixed vbn half of each load then pulls d1p and d1n to ground, both second stages turn off, the outputs go to vdd, and the pseudo-resistors carry vdd back to the summing nodes. The CMFB cannot help, because it only controls the other half of the loads.
- Fix: two lvt devices (Xsteerp, Xsteern in kf_stage1) share the tail with the pair and have their gates on vbn, about 0.2 V above the normal summing-node level. When the summing nodes rise past vbn the tail current moves to them and is split equally into d1p and d1n, so stage 2 stays on and the CMFB holds the outputs at vcm while the pseudo-resistors bring the summing nodes back. They were first W/L 20, which left the recover bench at 664 mV at ss_cold because the tail ran out of headroom; W/L 80 gives 605 mV there. The recover row holds the case at every corner.

## CMFB half tails off their ratio

- Seen: output CM at 698 mV at tt on the first cut.
- Cause: the DDA half tails were half-width mirror units (W = 4 um) for 0.5 uA each. Narrow-width effects made them carry 0.6 uA, so the CM loop settled with a 0.3 uA error that its low, degenerated gain turns into 100 mV.
- Fix: each half tail is a full mirror unit (W = 8 um, 1 uA) and the degeneration resistor is 250 kOhm for the same +-0.25 V linear range. Output CM 599 mV at tt.

## Output CM pulled down at full swing when hot

- Seen: the swing bench at ff_hot read an output CM as low as 461 mV while each output swung +-0.25 V.
- Cause: at 85 C the lvt |Vth| is near 0.25 V. With an output at 0.35 V the source of its CMFB sense device sat near 0.6 V, below the CMFB diode at 0.75 V, so that device left saturation and the CM loop lost its gain.
- Fix: the cmfb half of the loads and the CMFB diode were made four times wider, which brings cmfb near 0.6 V when hot. The swing bench now reads 585 to 603 mV at ff_hot.

## Output CM off by 15 mV after the load change

- Seen: 615 mV at all three corners.
- Cause: the CM loop gain seen at the loads is only about I/V (1.5 uA over the 0.25 V linear range, 6 uS), so every percent of ratio error between the tail, the fixed loads and the CMFB diode moves the output CM by about 4 mV. The tail runs about 3 % under its mirror ratio at its lower source-drain voltage, and the vbn unit about 3 % under 1.5 uA.
- Fix: the CMFB diode width sets the copy ratio and was chosen for the ratio the currents really have (W = 16 um with the final kf_bias). The output CM is 600 to 603 mV at the three corners. The error is systematic, so it tracks across corners. Under mismatch it is not: the reject bench's 20 samples at tt give 589 to 617 mV (sigma 6.8 mV), inside the vocm_mismatch row but with little margin. More CM loop gain, not a different trim, is the cure.

## Summing nodes pulled down by the pseudo-resistor wells

- Seen: with ten series elements, each in its own floating n-well tied to its sum-side terminal (the plan's arrangement), the pseudores bench put sum 373 mV below fb at ff_hot. In the whole channel the summing nodes sat at 190 mV at tt, 0.2 mV at ss_cold and 229 mV at ff_hot, and the gain fell to 25 to 32 dB.
- Cause: every floating well leaks to the substrate (80 fA for a minimum well at 85 C, from the kit's n-well diode with its drawn area), and that current has to cross the string from fb. The drop grows with the square of the element count. At tt and cold the real leakage is tiny, but ngspice puts gmin (1e-15 S) across each well diode, and the string is then hundreds of TOhm, so the simulated drop is even larger. Lower gmin does not converge.
- Second attempt: elements on a replica gate bias (lvt, gate held a PTAT offset below a replica at the 0.6 V level). The string came out at 0.3 to 6 GOhm and fell by another factor of 50 with 0.3 V across, so it was dropped.
- Fix (third arrangement): all eight elements sit in one n-well tied to fb, with their gates on fb. The output supplies the well leakage, so sum stays within 3 mV of the output level at every corner (sum_cm row, 600 to 603 mV). The price is that one p+ diffusion on sum sets R: 0.15 TOhm at ff_hot against the planned 1.15 TOhm, a high-pass corner near 3 Hz there, and a 0.4 dB loss of a +-0.25 V swing at 200 Hz when hot, from forward conduction of that diffusion on negative peaks. The pseudo_r row stays open.

## ngspice's noise analysis with the pseudo-resistors

- Seen: the noise bench reported 14 mVrms, almost all of it from common-mode sources (the input tail, the bias mirrors) reaching the differential output. A forward .ac with a current injected at the tail gives 4e-17 V per pA at the output, so the adjoint solve, not the circuit, is wrong. It happens with any off MOS device between a summing node and an output at gmin 1e-14 and lower, and with the probe instances' floating inner nodes anywhere in the deck. A diode or a plain resistor in the same place is fine.
- Fix: the noise bench wires the channel from its blocks and puts a noiseless resistor in place of each pseudo-resistor, set to the small-signal R of two real instances at that corner. The probe instances are forward-biased hard after their operating point, so that their inner nodes are well conditioned during the sweep. The pseudo-resistor share is the estimate 2kT/(pi^2 R Cin^2), root-sum-squared into vin_uvrms.
