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
- Fix: the CMFB diode width sets the copy ratio and was chosen for the ratio the currents really have (W = 16 um with the final kf_bias). The output CM is 600 to 603 mV at the three corners. The error is systematic, so it tracks across corners. It is not yet checked under mismatch.
