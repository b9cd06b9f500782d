# pseudo_r, attempt 4: one element and a larger capacitor unit

- Built: one diode-connected pfet_01v8 (W 0.42 um, L 1 um) in a well on fb, with its sum-side diffusion as drawn (a 0.36 um contacted strip). The gain is a count of equal MIM units, so the unit grew from 14 um to 30 um square (0.4 pF to 1.82 pF at tt) and Cin to 91 pF. This lowers the high-pass corner as 1/Cf and the pseudo-resistor noise as 1/Cin, and leaves R as the junction gives it.
- Run: `signoff sim signoff/kurvefront.toml pseudores ac noise --corner X` for tt, ss_cold and ff_hot, schematic.
- Result: R at 0 V is 0.131 TOhm at ff_hot, 50.2 at tt and 978 at ss_cold. The high-pass corner at ff_hot is 0.74 Hz (2.99 Hz with the old unit), and the noise there 2.84 uVrms with a pseudo-resistor share of 1.08. So the purposes the row stands for are met by the capacitor unit, while R itself stays 8.8 times under the row's 1.15 TOhm.
- Why R cannot be mended: the same junction argument as attempt 3. The drawn diffusion is the smallest the rules allow.
