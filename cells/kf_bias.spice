.subckt kf_bias vdd vss vbp vbn

* BETA MULTIPLIER
* unit mirror geometry, so any L=4 W=8 device on vbp copies the branch current
XP1 vgn vbp vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XP2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* W/L = 5 holds XN1 near weak inversion at 1 uA and keeps the drain capacitance
* on vbp small, and L=4 keeps DIBL small
XN1 vgn vgn vss vss sky130_fd_pr__nfet_01v8 L=4 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* eight copies of XN1 give N = 8
XN2a vbp vgn vr vss sky130_fd_pr__nfet_01v8 L=4 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XN2b vbp vgn vr vss sky130_fd_pr__nfet_01v8 L=4 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XN2c vbp vgn vr vss sky130_fd_pr__nfet_01v8 L=4 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XN2d vbp vgn vr vss sky130_fd_pr__nfet_01v8 L=4 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XN2e vbp vgn vr vss sky130_fd_pr__nfet_01v8 L=4 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XN2f vbp vgn vr vss sky130_fd_pr__nfet_01v8 L=4 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XN2g vbp vgn vr vss sky130_fd_pr__nfet_01v8 L=4 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XN2h vbp vgn vr vss sky130_fd_pr__nfet_01v8 L=4 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 218 squares (about 71 kOhm) set 1 uA in the unit mirror at tt
XR vr vss vss sky130_fd_pr__res_high_po w=1.41 l=307

* VBN
* 1.5 units
XP3 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* same geometry as the NMOS loads, so each carries 1.5 uA
XN3 vbn vbn vss vss sky130_fd_pr__nfet_01v8 L=20 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* DECOUPLING
* 7.2 pF against about 0.2 pF from vbp to vss keeps the mirrors' gate-source
* ripple below -32 dB of the vdd ripple at any frequency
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
