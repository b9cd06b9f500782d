# pseudo_r, attempt 3: elements in one well on the output

- Built: the elements in one n-well tied to fb, gates on fb, so that the output supplies the well's substrate leakage.
- Run: the full `signoff run signoff/kurvefront.toml` on the schematic, with the 0.4 pF capacitor unit.
- Result: sum stays within 3 mV of the output at every corner (sum_cm row 600 to 603 mV), but the p+ diffusion on sum is a junction into the well on fb, straight across Cf. R at 0 V is that junction's n·UT/Is: 0.149 TOhm at ff_hot, 56.7 at tt, 980 at ss_cold. The high-pass corner was 3.0 Hz at ff_hot, the pseudo-resistor noise estimate 4.65 of 5.56 uVrms there, and a +-0.25 V output swing at 200 Hz lost 0.40 dB at ff_hot.
- Why it cannot be mended: any p+ diffusion on a summing node is such a junction, and one minimum diffusion leaks about 0.28 pA at 85 C. More elements in series raise R only if the nodes between them float, which is attempt 1.
