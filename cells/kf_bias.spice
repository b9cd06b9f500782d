.subckt kf_bias vdd vss vbp vbn

* BETA MULTIPLIER
* unit mirror geometry, so any L=4 W=8 device on vbp copies the branch current
XP1 vgn vbp vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XP2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* RATIOED PAIR
* NMOS, because pfet_01v8 reaches an inversion coefficient of 0.1 only below
* about 20 pA per square at ss_cold, tens of thousands of squares at 1 uA.
* XN2a to XN2h sit in one p-well over deep n-well tied to vr, so each half of
* the pair has its bulk on its own source and I*R = n*UT*ln(8).
* XN1 has its source on vss and needs no isolation.
* W/L = 250 holds the inversion coefficient near 0.06 at every corner, and
* L = 0.5 keeps W, and with it the drain capacitance on vbp, small (see DECOUPLING)
XN1 vgn vgn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=125 nf=4 ad=18.12 as=27.19 pd=126.2 ps=189.2
* eight copies of XN1 give N = 8
XN2a vbp vgn vr vr sky130_fd_pr__nfet_01v8 L=0.5 W=125 nf=4 ad=18.12 as=27.19 pd=126.2 ps=189.2
XN2b vbp vgn vr vr sky130_fd_pr__nfet_01v8 L=0.5 W=125 nf=4 ad=18.12 as=27.19 pd=126.2 ps=189.2
XN2c vbp vgn vr vr sky130_fd_pr__nfet_01v8 L=0.5 W=125 nf=4 ad=18.12 as=27.19 pd=126.2 ps=189.2
XN2d vbp vgn vr vr sky130_fd_pr__nfet_01v8 L=0.5 W=125 nf=4 ad=18.12 as=27.19 pd=126.2 ps=189.2
XN2e vbp vgn vr vr sky130_fd_pr__nfet_01v8 L=0.5 W=125 nf=4 ad=18.12 as=27.19 pd=126.2 ps=189.2
XN2f vbp vgn vr vr sky130_fd_pr__nfet_01v8 L=0.5 W=125 nf=4 ad=18.12 as=27.19 pd=126.2 ps=189.2
XN2g vbp vgn vr vr sky130_fd_pr__nfet_01v8 L=0.5 W=125 nf=4 ad=18.12 as=27.19 pd=126.2 ps=189.2
XN2h vbp vgn vr vr sky130_fd_pr__nfet_01v8 L=0.5 W=125 nf=4 ad=18.12 as=27.19 pd=126.2 ps=189.2
* The deep n-well is tied to vr too, which shorts its junction with the p-well.
* Only the deep n-well to substrate junction (about 40 um x 45 um) loads vr.
* Tied to vdd, the p-well junction would couple supply ripple into vr.
XDNW vss vr sky130_fd_pr__model__parasitic__diode_ps2dn area=1800 perim=170
* 252 squares (about 82 kOhm) set 1 uA at tt
XR vr vss vss sky130_fd_pr__res_high_po w=1.41 l=356

* VBN
* 1.5 units
XP3 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* same geometry as the NMOS loads, so each carries 1.5 uA
XN3 vbn vbn vss vss sky130_fd_pr__nfet_01v8 L=20 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* DECOUPLING
* 7.2 pF to vdd. The XN2 drains add about 0.4 pF from vbp to vr and vgn, so the
* mirrors' gate-source ripple reaches about -25 dB of the vdd ripple above 1 MHz.
XCP vbp vdd sky130_fd_pr__cap_mim_m3_1 w=60 l=60
* 3.2 pF, vbn only sees what is left of the ripple on vbp
XCN vbn vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* START-UP
* The latch (XS2 to XS5) holds su high while no current flows, so XS1 pulls vbp
* down. XS2 need not overcome XS3 at the resting current, so the latch is
* released by the large current that flows while XS1 holds vbp low. It then
* rests with no current.
* wide and short, so it pulls vbp down against the diode and its decoupling
XS1 vbp su vss vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* unit geometry, senses the branch current
XS2 run vbp vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* long and narrow, so XS2 overcomes it while XS1 holds vbp low
* W=0.5 because the W=0.42 L=20 bin aborts at ss with a negative pclm
XS3 run su vss vss sky130_fd_pr__nfet_01v8 L=20 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* minimum inverter, one side always off at rest
XS4 su run vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS5 su run vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.2 pF each, larger than the latch's own capacitance, so the latch powers up firing
XCS su vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCR run vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.ends kf_bias
