* kf_stage1: PMOS-input first stage with split NMOS loads

.subckt kf_stage1 sump sumn d1p d1n cmfb vbp vbn vdd vss

* TAIL
* six mirror units on vbp, 6 uA; long L for output resistance against vdd ripple
Xtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=48 nf=4 ad=7.0 as=10.4 pd=52 ps=56

* INPUT PAIR
* lvt because the gates sit at 0.6 V and the tail needs 150 mV at 1.62 V and -20 C.
* Four 100 um x 4 um fingers a side, 1600 um^2 a side against flicker noise,
* weak inversion for gm/Id near 18; n-well on the common source, so no body effect
Xinp1 d1p sump tail tail sky130_fd_pr__pfet_01v8_lvt L=4 W=100 nf=2 ad=14.5 as=29 pd=101 ps=202
Xinp2 d1p sump tail tail sky130_fd_pr__pfet_01v8_lvt L=4 W=100 nf=2 ad=14.5 as=29 pd=101 ps=202
Xinp3 d1p sump tail tail sky130_fd_pr__pfet_01v8_lvt L=4 W=100 nf=2 ad=14.5 as=29 pd=101 ps=202
Xinp4 d1p sump tail tail sky130_fd_pr__pfet_01v8_lvt L=4 W=100 nf=2 ad=14.5 as=29 pd=101 ps=202
Xinn1 d1n sumn tail tail sky130_fd_pr__pfet_01v8_lvt L=4 W=100 nf=2 ad=14.5 as=29 pd=101 ps=202
Xinn2 d1n sumn tail tail sky130_fd_pr__pfet_01v8_lvt L=4 W=100 nf=2 ad=14.5 as=29 pd=101 ps=202
Xinn3 d1n sumn tail tail sky130_fd_pr__pfet_01v8_lvt L=4 W=100 nf=2 ad=14.5 as=29 pd=101 ps=202
Xinn4 d1n sumn tail tail sky130_fd_pr__pfet_01v8_lvt L=4 W=100 nf=2 ad=14.5 as=29 pd=101 ps=202

* CM STEERING
* When the summing nodes rise above vbn (a CM step at the electrodes, or power-up) the tail
* current moves from the pair to these two devices and is shared equally between d1p and
* d1n. Stage 2 then stays on and the CMFB keeps the outputs at vcm, so both outputs can
* never settle at vdd. With the pair gates at 0.6 V they take under 1 % of the tail.
* W/L 80 each, so that they carry nearly the whole tail at 1.62 V and -20 C, where the tail
* is left with about 0.15 V
Xsteerp d1p vbn tail tail sky130_fd_pr__pfet_01v8_lvt L=2 W=160 nf=8 ad=23.2 as=26.1 pd=165 ps=186
Xsteern d1n vbn tail tail sky130_fd_pr__pfet_01v8_lvt L=2 W=160 nf=8 ad=23.2 as=26.1 pd=165 ps=186

* LOADS
* Half of each load is fixed on vbn and half follows cmfb, so the CM loop only corrects
* the residue. L = 20 um because load flicker referred to the input falls as 1/L^2.
* The fixed half is the vbn diode of kf_bias, 1.5 uA
Xldp d1p vbn vss vss sky130_fd_pr__nfet_01v8 L=20 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xldn d1n vbn vss vss sky130_fd_pr__nfet_01v8 L=20 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* The cmfb half is eight times wider, so that cmfb sits well below the sources of the CMFB
* pairs when an output swings down to 0.35 V at 85 C; 3/4 of the CMFB diode, 1.5 uA
Xlcp d1p cmfb vss vss sky130_fd_pr__nfet_01v8 L=20 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
Xlcn d1n cmfb vss vss sky130_fd_pr__nfet_01v8 L=20 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58

.ends kf_stage1
