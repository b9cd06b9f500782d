* kf_stage2: NMOS common-source second stages with Miller compensation

.subckt kf_stage2 d1p d1n oap oan vbp vdd vss

* P SIDE
* 3 uA, W/L 20 for gm2 near 65 uS, so p2 = gm2/(2 pi 5.6 pF) sits near 2 MHz
Xcsp oap d1p vss vss sky130_fd_pr__nfet_01v8 L=1 W=20 nf=2 ad=2.9 as=5.8 pd=21 ps=42
* three mirror units on vbp
Xsrcp oap vbp vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=24 nf=2 ad=3.5 as=7.0 pd=25 ps=50
* Cc 4 pF against a pole-splitting minimum near 0.5 pF, for Q well below 0.5 with 5 pF load
Xccp oap zp sky130_fd_pr__cap_mim_m3_1 W=44.6 L=44.6
* nulling resistor, about 25 kOhm against 1/gm2 near 15 kOhm, moves the zero into the left half plane
Xrzp zp d1p vss sky130_fd_pr__res_high_po w=1.41 l=110

* N SIDE
* same sizes as the P side
Xcsn oan d1n vss vss sky130_fd_pr__nfet_01v8 L=1 W=20 nf=2 ad=2.9 as=5.8 pd=21 ps=42
Xsrcn oan vbp vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=24 nf=2 ad=3.5 as=7.0 pd=25 ps=50
Xccn oan zn sky130_fd_pr__cap_mim_m3_1 W=44.6 L=44.6
Xrzn zn d1n vss sky130_fd_pr__res_high_po w=1.41 l=110

.ends kf_stage2
