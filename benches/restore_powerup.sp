kurvefront restore_powerup: power-up from 0 V in 10 us with the restore held from power-on

.include ../cells/kf_channel.spice
.include ../cells/kurvefront.spice

* SEQUENCE
* The restore line is driven here as the restore logic drives it at power-up: high from
* power-on, and low once sat has been low for clear_delay, or powerup_limit after the
* supply reaches 1.62 V at the latest. A first run with the restore held throughout finds
* when sat falls, and the second run releases the restore from there
.csparam clear_delay=5m powerup_limit=40m
.param release_fast=1

* SUPPLY
* 10 us ramp from 0 V; the other ramp is its own deck, since ngspice took hundreds of
* times longer on the two channels together than on each alone at ff_hot
Vdd_fast vdd_fast 0 pwl(0 0 10u {vdd})
Vref vref 0 0.6
Rref_fast vref vcm_fast 10k

* ELECTRODES
* 2 mVpp differential at 200 Hz on a 300 mV electrode offset, present before power-up
Vtonep_fast sigp_fast 0 sin(0.3 0.5m 200)
Vtonen_fast sign_fast 0 sin(0 0.5m 200 0 0 180)
Relp_fast sigp_fast inp_fast 51k
Celp_fast sigp_fast inp_fast 47n
Reln_fast sign_fast inn_fast 51k
Celn_fast sign_fast inn_fast 47n

* RESTORE
* the logic's output follows its supply while it holds the restore
Vrestore_fast restore_drive_fast 0 pwl(0 0 10u {vdd} {release_fast} {vdd} {release_fast+100n} 0)
Rrestore_fast restore_drive_fast restore_fast 1k
Csat_fast sat_fast 0 5f

Xfast inp_fast inn_fast outp_fast outn_fast vcm_fast restore_fast sat_fast vdd_fast 0 kurvefront

* ADC SAMPLING CAPACITORS
Cadcp_fast outp_fast 0 5p
Cadcn_fast outn_fast 0 5p

* SIMULATOR
* With the supply near 0 V the inner nodes of kf_satdet's series diode stacks have almost no
* conductance, and at ff_hot the trapezoidal rule and second-order Gear rang on them at every
* step (20 to 30 ns steps, an hour for the bench). Backward Euler, Gear of order one, damps
* that ringing and gave the same t_amplify_ms as the other two wherever they finished
.option method=gear maxord=1

* START STATE
* every node of the chip at 0 V; the electrode keeps its offset
.ic v(sigp_fast)=0.3 v(inp_fast)=0.3

.control
set num_threads=1
save vdd_fast inp_fast inn_fast outp_fast outn_fast sat_fast restore_fast
+ xfast.xchannel.sump xfast.xchannel.sumn

* FIRST RUN: SAT WITH THE RESTORE HELD
tran 5u 60m 0 5u uic
let on_level = v(vdd_fast) - 1.619
let sat_level = v(sat_fast) - 0.5 * v(vdd_fast)
let t_on = -1
let t_clear = -1
meas tran t_on when on_level=0 rise=1
meas tran t_clear when sat_level=0 fall=last
if t_on < 0
  echo restore_powerup: the supply does not reach 1.62 V
  quit 1
end
if t_clear < t_on
  let t_clear = t_on
end
* sat still high at the end: the logic holds the restore until its limit
let sat_end = sat_level[length(sat_level) - 1]
if sat_end > 0
  let t_clear = t_on + powerup_limit
end
let release = t_clear + clear_delay
if release > t_on + powerup_limit
  let release = t_on + powerup_limit
end
alterparam release_fast = $&release
reset

* SECOND RUN: RELEASED AS THE LOGIC RELEASES
tran 5u 70m 0 5u uic
set wr_singlescale
set wr_vecnames
wrdata restore_powerup.dat v(vdd_fast) v(inp_fast) v(inn_fast) v(outp_fast) v(outn_fast) v(sat_fast) v(restore_fast)
+ v(xfast.xchannel.sump) v(xfast.xchannel.sumn)
.endc
.end
