kurvefront bias reference start-up
.include ../cells/kf_bias.spice

.param tramp=10u

* RAMPED START
Vdd vdd 0 pwl(0 0 {tramp} {vdd})
Xbias vdd 0 vbp vbn kf_bias
XPU 0 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNU vdd vbn 0 0 sky130_fd_pr__nfet_01v8 L=20 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* FORCED START
Vforced vddf 0 pwl(0 0 {tramp} {vdd})
Xforced vddf 0 vbpf vbnf kf_bias
XPF 0 vbpf vddf vddf sky130_fd_pr__pfet_01v8 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNF vddf vbnf 0 0 sky130_fd_pr__nfet_01v8 L=20 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* A current source pulls vbp low after the ramp. It returns to exactly zero, so
* the release leaves the reference to its own loop.
Ikick vbpf 0 pwl(0 0 {tramp+10u} 0 {tramp+11u} 10u {tramp+30u} 10u {tramp+31u} 0)

.control
set num_threads=1
save vdd#branch vforced#branch

* Every measure starts from -1, so a failed one is caught below. A forced start
* under 1 uA means the bench itself did not run the reference.

* 10 US RAMP
tran 0.1u 210u uic
let iramped = -vdd#branch
let iforced = -vforced#branch
let ramped = -1
let forced = -1
meas tran ramped avg iramped from=160u to=210u
meas tran forced avg iforced from=160u to=210u
let tend = time[length(time) - 1]
if tend < 210u | ramped < 0 | forced < 1u
  echo startup: 10 us ramp gave no valid supply current
  quit 1
end
let on_ratio = ramped / forced
set fast_ratio = "$&on_ratio"

* 10 MS RAMP
alterparam tramp=10m
reset
tran 10u 10.2m uic
let iramped = -vdd#branch
let iforced = -vforced#branch
let ramped = -1
let forced = -1
meas tran ramped avg iramped from=10.15m to=10.2m
meas tran forced avg iforced from=10.15m to=10.2m
let tend = time[length(time) - 1]
if tend < 10.2m | ramped < 0 | forced < 1u
  echo startup: 10 ms ramp gave no valid supply current
  quit 1
end
let on_ratio = ramped / forced
set slow_ratio = "$&on_ratio"

* FIGURES
echo on_ratio = $fast_ratio
echo on_ratio = $slow_ratio
.endc

.end
