kurvefront restore_powerup_slow: power-up from 0 V in 10 ms with the restore held from power-on

.include ../cells/kf_channel.spice
.include ../cells/kurvefront.spice

* SEQUENCE
* The restore line is driven here as the restore logic drives it at power-up: high from
* power-on, and low once sat has been low for clear_delay, or powerup_limit after the
* supply reaches 1.62 V at the latest. A first run with the restore held throughout finds
* when sat falls, and the second run releases the restore from there
.csparam clear_delay=5m powerup_limit=40m
.param release_slow=1

* SUPPLY
* 10 ms ramp from 0 V; the other ramp is its own deck, since ngspice took hundreds of
* times longer on the two channels together than on each alone at ff_hot
Vdd_slow vdd_slow 0 pwl(0 0 10m {vdd})
Vref vref 0 0.6
Rref_slow vref vcm_slow 10k

* ELECTRODES
* 2 mVpp differential at 200 Hz on a 300 mV electrode offset, present before power-up
Vtonep_slow sigp_slow 0 sin(0.3 0.5m 200)
Vtonen_slow sign_slow 0 sin(0 0.5m 200 0 0 180)
Relp_slow sigp_slow inp_slow 51k
Celp_slow sigp_slow inp_slow 47n
Reln_slow sign_slow inn_slow 51k
Celn_slow sign_slow inn_slow 47n

* RESTORE
* the logic's output follows its supply while it holds the restore
Vrestore_slow restore_drive_slow 0 pwl(0 0 10m {vdd} {release_slow} {vdd} {release_slow+100n} 0)
Rrestore_slow restore_drive_slow restore_slow 1k
Csat_slow sat_slow 0 5f

Xslow inp_slow inn_slow outp_slow outn_slow vcm_slow restore_slow sat_slow vdd_slow 0 kurvefront

* ADC SAMPLING CAPACITORS
Cadcp_slow outp_slow 0 5p
Cadcn_slow outn_slow 0 5p

* SIMULATOR
* With the supply near 0 V the inner nodes of kf_satdet's series diode stacks have almost no
* conductance, and at ff_hot the trapezoidal rule and second-order Gear rang on them at every
* step (20 to 30 ns steps, an hour for the bench). Backward Euler, Gear of order one, damps
* that ringing and gave the same t_amplify_ms as the other two wherever they finished
.option method=gear maxord=1

* START STATE
* every node of the chip at 0 V; the electrode keeps its offset
.ic v(sigp_slow)=0.3 v(inp_slow)=0.3

.control
set num_threads=1
save vdd_slow inp_slow inn_slow outp_slow outn_slow sat_slow restore_slow
+ xslow.xchannel.sump xslow.xchannel.sumn

* FIRST RUN: SAT WITH THE RESTORE HELD
tran 5u 60m 0 5u uic
let on_level = v(vdd_slow) - 1.619
let sat_level = v(sat_slow) - 0.5 * v(vdd_slow)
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
alterparam release_slow = $&release
reset

* SECOND RUN: RELEASED AS THE LOGIC RELEASES
tran 5u 70m 0 5u uic
set wr_singlescale
set wr_vecnames
wrdata restore_powerup.dat v(vdd_slow) v(inp_slow) v(inn_slow) v(outp_slow) v(outn_slow) v(sat_slow) v(restore_slow)
+ v(xslow.xchannel.sump) v(xslow.xchannel.sumn)
.endc
.end
