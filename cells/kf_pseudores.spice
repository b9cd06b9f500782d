* kf_pseudores: one diode-connected PMOS across a feedback capacitor

.subckt kf_pseudores sum fb vss

* The channel is off for sum below fb, and with a sub-pA current at the operating point R is
* set by the p+ diffusion on sum, a junction into the well on fb. Its saturation current is
* the conductance, so the diffusion is the smallest the rules allow: minimum width and a
* 0.36 um contacted strip, as drawn. L = 1 keeps the channel leakage far below the junction's
* when hot. The well is on fb, so the output supplies the well's substrate leakage and none
* of it loads sum. For sum well above fb (a start or a CM step) the channel turns on and
* brings sum back
Xm1 fb fb sum fb sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1512 as=0.1512 pd=1.56 ps=1.56 nrd=0 nrs=0

.ends kf_pseudores
