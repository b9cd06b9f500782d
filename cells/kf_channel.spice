* kf_channel: kf_core with its input and feedback capacitors

* Ten 0.4 pF units in parallel. Cin is built from the same unit as Cf, so the gain of 50
* is a count of equal units and does not depend on the MIM capacitance per area
.subckt kf_cap10 top bottom
Xunit1 top bottom sky130_fd_pr__cap_mim_m3_1 W=14 L=14
Xunit2 top bottom sky130_fd_pr__cap_mim_m3_1 W=14 L=14
Xunit3 top bottom sky130_fd_pr__cap_mim_m3_1 W=14 L=14
Xunit4 top bottom sky130_fd_pr__cap_mim_m3_1 W=14 L=14
Xunit5 top bottom sky130_fd_pr__cap_mim_m3_1 W=14 L=14
Xunit6 top bottom sky130_fd_pr__cap_mim_m3_1 W=14 L=14
Xunit7 top bottom sky130_fd_pr__cap_mim_m3_1 W=14 L=14
Xunit8 top bottom sky130_fd_pr__cap_mim_m3_1 W=14 L=14
Xunit9 top bottom sky130_fd_pr__cap_mim_m3_1 W=14 L=14
Xunit10 top bottom sky130_fd_pr__cap_mim_m3_1 W=14 L=14
.ends kf_cap10

* The capacitor network of the channel: Cin, crossed Cf and the wire estimates around them
.subckt kf_capnet inp inn sump sumn outp outn vss

* INPUT CAPACITORS
* 50 units a side, 20 pF
Xcinp1 inp sump kf_cap10
Xcinp2 inp sump kf_cap10
Xcinp3 inp sump kf_cap10
Xcinp4 inp sump kf_cap10
Xcinp5 inp sump kf_cap10
Xcinn1 inn sumn kf_cap10
Xcinn2 inn sumn kf_cap10
Xcinn3 inn sumn kf_cap10
Xcinn4 inn sumn kf_cap10
Xcinn5 inn sumn kf_cap10

* FEEDBACK CAPACITORS
* one 0.4 pF unit, crossed: outp returns to sumn
Xcfp outp sumn sky130_fd_pr__cap_mim_m3_1 W=14 L=14
Xcfn outn sump sky130_fd_pr__cap_mim_m3_1 W=14 L=14

* WIRE ESTIMATES
* MIM bottom plates and the runs from the capacitor array to the core
Cwinp inp vss 200f
Cwinn inn vss 200f
Cwoutp outp vss 30f
Cwoutn outn vss 30f

.ends kf_capnet

* oap and oan are separate from outp and outn so that a loop bench can break both
* loops between them
.subckt kf_channel inp inn outp outn oap oan vcm vbp vbn vdd vss

Xcore sump sumn oap oan outp outn outp outn vcm vbp vbn vdd vss kf_core
Xcapnet inp inn sump sumn outp outn vss kf_capnet

.ends kf_channel
