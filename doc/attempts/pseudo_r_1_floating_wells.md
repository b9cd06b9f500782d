# pseudo_r, attempt 1: elements in floating wells

- Built: ten minimum pfet_01v8 elements in series between sum and fb, each in its own n-well tied to its sum-side terminal, with the kit's n-well diode of the drawn well area on each well.
- Run: the pseudores bench and the channel benches on the schematic of that cell, at tt, ss_cold and ff_hot.
- Result: each well leaks to the substrate (80 fA for a minimum well at 85 C), and that current has to cross the string from fb. The pseudores bench put sum 373 mV below fb at ff_hot. In the channel the summing nodes sat at 190 mV at tt, 0.2 mV at ss_cold and 229 mV at ff_hot, and the gain fell to 25 to 32 dB. At tt and cold the drop comes from gmin (1e-15 S) across each well diode, and a lower gmin did not converge.
- Why it cannot be mended: the drop grows with the square of the element count, so the R that the count buys is lost to the drop it causes.
