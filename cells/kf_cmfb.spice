* kf_cmfb: difference-difference CMFB amplifier with degenerated pairs

.subckt kf_cmfb sensep sensen vcm cmfb vbp vdd vss

* P PAIR
* Each pair has two half tails with a resistor between the sources. 125 kOhm raises the
* DDA's Gm about 1.6 times over 250 kOhm, and so cuts the output CM error of the mirrors'
* current mismatch (sigma 5.1 against 7.5 mV over 200 samples);
* 1 uA x 125 kOhm still keeps both devices conducting over +-0.25 V of output swing
* (vocm_swing). Each half tail is one mirror unit
Xtap sap vbp vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xtbp sbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 125 kOhm, 0.35 um x 132.5 um
Xrdp sap sbp vss sky130_fd_pr__res_high_po w=0.35 l=132.5
* lvt, W/L 10 in weak inversion, Vsg near 0.6 V at -20 C leaves the half tails in saturation;
* wells on the sources
Xsp cmfb sensep sap sap sky130_fd_pr__pfet_01v8_lvt L=2 W=20 nf=2 ad=2.9 as=5.8 pd=21 ps=42
Xrp vss vcm sbp sbp sky130_fd_pr__pfet_01v8_lvt L=2 W=20 nf=2 ad=2.9 as=5.8 pd=21 ps=42

* N PAIR
* same sizes as the P pair
Xtan san vbp vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xtbn sbn vbp vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xrdn san sbn vss sky130_fd_pr__res_high_po w=0.35 l=132.5
Xsn cmfb sensen san san sky130_fd_pr__pfet_01v8_lvt L=2 W=20 nf=2 ad=2.9 as=5.8 pd=21 ps=42
Xrn vss vcm sbn sbn sky130_fd_pr__pfet_01v8_lvt L=2 W=20 nf=2 ad=2.9 as=5.8 pd=21 ps=42

* CMFB DIODE
* The sense halves sum to 2 uA at balance. W = 32 um is four thirds of a cmfb load, so each
* load copies 1.5 uA there. The CM loop has about 10 uS at the loads, so a 1 % error in
* this ratio, or in the tail and vbn mirrors, moves the output CM by about 2.5 mV
Xdio cmfb cmfb vss vss sky130_fd_pr__nfet_01v8 L=20 W=32 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58

.ends kf_cmfb
