Design review findings
======================

The plan was reviewed twice before design work, by reading it against the specification, and the built channel and the plan's second round were reviewed again. Each finding below is kept with its failing case, its severity, what was done, and the row or run that now covers it. Rows are those of ``signoff/kurvefront.toml``; each runs at tt, ss_cold and ff_hot unless the table says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - pfet_01v8 input pair at ss_cold: gates at 0.6 V and 1.62 V supply leave the tail near 50 mV.
     - high
     - Input pair is pfet_01v8_lvt, 4 x 100 um / 4 um a side.
     - ``tail_headroom`` (dc bench), worst 451 mV at ss_cold.
   * - 2
     - Strong-inversion pfet_01v8 DDA cannot bias at 0.6 V, and a starved DDA settles with the outputs low.
     - high
     - DDA pairs are pfet_01v8_lvt with wells on their sources, in weak inversion.
     - Own rows ``vocm`` and ``dda_headroom`` (dc bench).
   * - 3
     - A 20 % CMFB share of the loads turns a 2 % tail error into 20 mV of output CM and eats the tail margin.
     - high
     - Half of each load is on cmfb. The CMFB diode width is set for the real current ratio (see the design notes).
     - ``vocm``, ``vocm_mismatch`` (20 mismatch samples), ``tail_headroom``, ``pm_cm``.
   * - 4
     - 8 um NMOS loads make 4.1 uVrms of flicker noise against a 1.5 uV line.
     - medium
     - Loads are 20 um long.
     - ``noise`` at every corner.
   * - 5
     - gmin and junctions set the pseudo-resistor in ngspice, and .noise does not see it.
     - medium
     - gmin 1e-15 in every deck (``[spice]`` options), a pseudores bench, and the noise estimate 2kT/(pi^2 R Cin^2). The element's well sits on the output (case 8), which leaves R at 0.29 TOhm at ff_hot, so the high-pass corner and the noise are held by the capacitor unit instead (case 11).
     - ``pseudo_r`` (pseudores bench, out of reach with four attempts), ``noise``.
   * - 6
     - With Cf doubled the model follows the patched circuit, so no model row fails.
     - medium
     - The model takes Cin and Cf from an .ac run of kf_capnet at each corner, so a patched Cf reaches it. It prints its own gain, held by the project's row ``model_gain_db`` (33.5 to 34.3 dB), and the Cf fault has one entry on ``gain`` and one on ``model_gain_db``. With two units the model reads 27.93 dB at tt.
     - Faults ``cf_two_units_gain`` (``spec:gain``) and ``cf_two_units_model`` (``spec:model_gain_db``), both in ``signoff run``.
   * - 7
     - A CM step at the electrodes turns the input pair off. The fixed half of the loads pulls stage 1 down, both outputs go to vdd, and the pseudo-resistors hold the summing nodes there.
     - high
     - Two lvt steering devices with gates on vbn share the tail and take it when the summing nodes rise, feeding stage 1 equally so the CMFB keeps control.
     - Own row ``recover`` (recover bench, start with outputs and summing nodes at vdd). Without the steering devices it reads 1800 mV at tt.
   * - 8
     - Floating pseudo-resistor wells leak to the substrate through a string of TOhm, so the summing nodes fall far below 0.6 V when hot.
     - high
     - The pseudo-resistor's well is tied to the output, which supplies its leakage. The floating arrangement dropped 373 mV at ff_hot.
     - Own row ``sum_cm`` (dc bench, 500 to 700 mV).
   * - 9
     - At +-0.25 V of output swing both DDA pairs are fully switched, so the CM loop loses its gain at the peaks.
     - medium
     - Each DDA pair has split half tails with a resistor between the sources, 250 kOhm at first and 125 kOhm since finding 16, which still keeps both devices conducting over +-0.25 V.
     - Own row ``vocm_swing`` (swing bench, lowest and highest CM at full swing).
   * - 10
     - The noise row leaves out the pseudo-resistor noise, which dominates if R comes out low.
     - medium
     - ``vin_uvrms`` is the root sum of squares of the .noise result and the estimate, and both parts are printed.
     - ``noise`` at every corner.

   * - 11
     - The p+ diffusion on the summing node is a junction across Cf. At ff_hot the high-pass corner was 3.0 Hz, the pseudo-resistor noise 4.65 of 5.56 uVrms, and a +-0.25 V swing lost 0.40 dB at 200 Hz.
     - high
     - The capacitor unit grew from 14 um to 30 um square, so the corner and the noise fall with Cf and Cin (0.33 Hz and 2.61 uVrms at ff_hot, with the sum strip that the element now shares with its restore device). A lowtone bench measures a 5 Hz tone at full swing and at 2 mVpp.
     - ``fhp_hz`` of the ac bench, ``noise``, own rows ``lowtone_gain`` and ``lowtone_thd`` (lowtone bench), ``pseudo_r`` (out of reach).
   * - 12
     - kf_pseudores held two elements with no comment, while the README, this table and the design notes described eight elements and a well diode.
     - medium
     - The cell is one diode-connected element with the reason for each size beside it, and every description was changed with it.
     - ``lvs`` of kf_core, which matches the drawn element against the cell; the cells were read against the docs before commit.
   * - 13
     - kf_bias sat near an inversion coefficient of 0.2 with the pair's bulk on vss, so I·R was 1.32 UT ln 8 instead of n UT ln N.
     - medium
     - W/L 250 for the ratioed pair, the eight XN2 in a p-well over deep n-well on their sources.
     - Own row ``bias_weak`` (bias bench, inversion coefficient at most 0.1), ``startup``; the bias bench prints I·R/(UT ln 8) beside n.
   * - 14
     - Nothing showed that Cc gives the aperiodic step that the pole-splitting rule was used for.
     - medium
     - A step bench drives a 4 mV differential step through the electrodes. The design notes give tau1, tau2 and abs(beta A) from the operating point (Q 0.16).
     - Own row ``step_overshoot`` (at most 1 %) at every corner.
   * - 15
     - The recover row holds only the output CM, while the summing nodes are still high after 5 ms and the channel does not amplify.
     - medium
     - The row's text says so, the bench prints ``vsum_end_mv``, and the return time of the summing nodes is recorded. The larger unit makes it slower (listed).
     - ``recover``, ``make recovery`` (doc/recovery.md), ``summing_node_recovery`` in signoff/pending.
   * - 16
     - The CM loop has about 6 uS at the loads, so the output CM under mismatch spans 589 to 617 mV against 580 to 620.
     - medium
     - Closed. A Vt-mismatch sensitivity run one device at a time traced the spread to mirror current errors (tail, vbn mirror, CMFB half tails), which the loop divides by its Gm. The 125 kOhm degeneration (fifth attempt in the design notes) raises that Gm about 1.6 times: 200 samples at tt on the extracted core span 588.9 to 615.1 mV, sigma 5.1 mV, against 7.5 mV before. pm_cm is 62.3 deg at ff_hot and the CM at full swing 596 to 613 mV.
     - ``vocm_mismatch``, ``vocm_swing``, ``pm_cm``, ``make mismatch`` (doc/mismatch.md, all 200 samples inside).
   * - 17
     - Anti-series pseudo-resistors cannot hold the summing-node level in ngspice: a well fed through one forward junction against gmin sits 0.18 V low at ss_cold.
     - high
     - No anti-series or floating wells. The pseudo-resistor is one element in a well on the output.
     - ``sum_cm`` at every corner on the extracted core, pseudores bench (``sum_drop_mv``).
   * - 18
     - Probes inside kf_core are left unrenamed on the extracted core when kf_core sits inside kf_channel, which would stop every dc row.
     - high
     - The dc bench wires the channel from its own kf_core instance. The probed nets are labelled in the drawn top cell.
     - Every dc row at every corner on the extracted core.
   * - 19
     - The tail drawn in the input pair's n-well fails LVS or forward-biases its source.
     - high
     - The tail has its own n-well on vdd. The pair, the steering pair and the dummies share the well on the tail net.
     - ``lvs`` of kf_core, ``supply_current``.
   * - 20
     - Magic does not extract a floating well's substrate diode, so such a diode in the schematic fails LVS.
     - medium
     - The drawn core has no floating well. Every n-well is on vdd, the tail net, a CMFB source or an output.
     - ``lvs`` of kf_core, ``sum_cm`` on the extracted core.
   * - 21
     - Anti-series junctions would remove the forward path that returns the summing nodes after a CM step.
     - medium
     - The forward path is kept. The recover bench reports the summing-node level, and the return times are recorded.
     - ``recover``, ``vsum_end_mv``, ``make recovery``.
   * - 22
     - An open-loop .ac of the core with its pseudo-resistors in place reads their (1 + A)/R as input conductance, 0.4 nS at tt, and a two-capacitor fit of the input admittance misses by 29 %.
     - medium
     - The input fit carries a (1 + A) conductance term. Its value reads the pseudo-resistor again, within 1 % of the swept R.
     - Model bench (``r_loop_tohm`` beside ``r0_swept_tohm``), ``tests/test_fit.py``.
   * - 23
     - Hour-long records on the model with steps of seconds ring by 8 mV under the trapezoidal rule, and the -0.3 V step seemed to settle 10 mV off.
     - medium
     - Every transient record of the model runs with Gear's method.
     - ``make records`` (doc/records.md).
   * - 24
     - The 0.75 Hz high-pass corner at ff_hot meets its 1 Hz stretch limit but distorts the ECG record by 14.5 % rms.
     - medium
     - The record's error is now taken against the input through the model's gain and corner (row 27), 0.11 % at ff_hot, and the impulse test judges the corner: 796 uV at ff_hot against 100 uV. A larger R when hot is the open pseudo_r row.
     - ``make records`` (doc/records.md), ``impulse_displacement``, ``pseudo_r`` in ``signoff/pending``.
   * - 25
     - Without a restore the output returns in 294 s and 6916 s at tt after a +0.3 V and a -0.3 V step of one electrode's offset, in hours at ss_cold, and the pair takes the tail again only 42 minutes after a start with the summing nodes high at ss_cold.
     - high
     - A pfet_01v8_lvt restore device (L 11) across each pseudo-resistor, sharing its sum-side strip, driven through kf_satdet's input buffer from the new restore port. kf_satdet raises sat.
     - ``restore_return``, ``restore_powerup``, ``restore_recover`` (restore_cosim, with kf_restore in co-simulation), ``restore_step_return``, ``restore_release``, ``restore_bench_powerup``, ``restore_powerup_slow``, ``restore_bench_recover``, ``restore_pm``, and the fault ``restore_gate_high`` (fails ``restore_step_return``).
   * - 26
     - The model's 200 Hz agreement cannot fail, since Cin and Cf come from the same cell (halving a0 moves it 0.03 dB).
     - medium
     - Rows on the model's high-pass corner against the transistor channel's and on one beat against the transistors, and known-answer tests of the compiled model.
     - ``model_fhp``, ``model_ecg_short``, ``tests/test_model.py``.
   * - 27
     - The ECG record's error measures only the high-pass corner; an ideal single pole reproduces 0.89 % and 14.5 %.
     - medium
     - The error is taken against the input passed through the fitted gain and the same corner. The impulse test of the ECG performance standards runs on the transistors and on the model.
     - ``make records`` (doc/records.md), ``impulse_displacement`` and ``impulse_slope`` (stretch, missed at ff_hot, in ``signoff/pending``).
   * - 28
     - The offset-step records run the junction law to -1.45 V against a sweep that stops at +-1.2 V, and ignore the summing nodes' CM shift.
     - medium
     - The element is swept to +-(vdd + 0.2) V and the law has a reverse conduction term. A record stops with an error past the sweep. The step record applies the restore sequence and is run on the transistors at ff_hot too.
     - Model bench (``junction_worst_ratio``), ``tests/test_records.py``, ``make records``.
   * - 29
     - The junction noise was n times the equilibrium value 4kT g0.
     - medium
     - Each conduction current makes 2q I coth(V/(2 UT)), which is 4kT g0 at zero bias.
     - ``tests/test_model.py`` (noise of the compiled model at zero bias).
   * - 30
     - No p-tap within 57 to 96 um of the input pair's well and 70 um of the pseudo-resistor wells, and no tap between the mirror row's vdd well and the tail well 1.5 um away.
     - medium
     - A vss p-tap ring round the pair's well and each pseudo-resistor's well; its lower side lies between the two wells.
     - ``drc`` and ``lvs`` of ``signoff/kf_core.toml``. No check measures the distance to a tap.
   * - 31
     - The mirror row's outer half tails sat 1.72 um from their well edge against 7.24 um for their partners, with no dummies.
     - low
     - A dummy at each end of the mirror row.
     - ``lvs`` of ``signoff/kf_core.toml`` (the dummies are dropped as the pair's are).
   * - 32
     - The d1p met3 trunk was 17 um longer than d1n's, 8 % more capacitance to vss.
     - low
     - Mirrored trunks, bus extents and met4 strips. The extracted wiring is 115.20 fF on d1p and 115.41 fF on d1n.
     - Extraction of ``signoff/kf_core.toml``; ``pm_dm``, ``vocm`` on the extracted core.
   * - 33
     - Layout coordinates were worked by hand, so a rule change would break wiring that only LVS sees; vdd was a ring inside the cell and most ports were inside it.
     - low
     - Every coordinate follows from the drawing rules and the device boxes. Ports lie on the cell edge, with a pin plan in the README.
     - ``drc`` and ``lvs`` of ``signoff/kf_core.toml``, passed with the restore device drawn at L 11, 12, 16 and 20 by changing one constant.
   * - 34
     - ``pip install`` fails on a Debian system Python (externally managed).
     - low
     - ``make`` installs the packages into a virtual environment under build/, and .ci/run installs python3-venv where it is missing.
     - ``bash .ci/run`` on a clean clone.
   * - 35
     - The element's own gate cannot restore the summing nodes: with its source near 0.6 V it carries 1.5 pA at ss_cold with the gate at vss.
     - high
     - A separate restore device (row 25).
     - ``restore_powerup``, ``restore_recover``, ``restore_bench_powerup``, ``restore_powerup_slow``, ``restore_bench_recover``, ``restore_pm``, and every earlier row with the device in place.
   * - 36
     - sat on the outputs alone does not see the stuck states (the recover start, power-up with the summing nodes near 0 V).
     - high
     - kf_satdet has a summing-node CM flag, gates only, ORed into sat. kf_restore holds every restore line high from power-on, asynchronously while rst_n is low, and ends each channel's power-up restore once its sat has been low for 5 ms (40 ms at most).
     - ``satdet_cm_low``, ``satdet_cm_high`` (the window's two edges), ``restore_recover``, ``restore_powerup`` and ``restore_at_power_on`` (restore_cosim, the channel with kf_restore in co-simulation and the clock starting late), ``logic_checks`` (power-up with the clock stopped, power-up ending on sat and at T_POWERUP), ``logic_unknown``.
   * - 37
     - The crosstalk row as first written was out of reach, from the drop on the electrode that two channels share.
     - medium
     - The row is to hold the part of the second channel's output that its own input pins do not explain. The two-channel top is not built yet.
     - ``kurvefront_dual`` in ``signoff/pending``.
   * - 38
     - A +-0.45 V window cannot be held to +-0.05 V from the bias reference.
     - medium
     - A low-side detector on each output at vcm/4 and the CM window's edges at 3vcm/4 and 5vcm/4, all from a resistor divider on vcm that draws 0.075 uA at tt.
     - ``satdet_low``, ``satdet_cm_low``, ``satdet_cm_high``, ``satdet_vcm_current``, ``satdet_current``.
   * - 39
     - rl's series resistor draws 11.2 uA at ff_hot with rl shorted to a rail; an edge-detected request with no synchroniser misses a pulse shorter than a clock period.
     - low
     - request passes a two-flop synchroniser in kf_restore, with its edge taken after it. kf_drl is not built yet.
     - ``logic_checks`` (requests of 0.3 and 0.6 periods, which may be missed, and of 1.05 periods at three phases, which must be seen), ``request_delay_ms`` of restore_cosim; ``kf_drl`` in ``signoff/pending``.
   * - 40
     - After a +0.3 V step sat falls again 32 us after the step at ff_hot and 0.18 ms after it at tt, before a 1 ms detection delay ends. At tt one output stays at the rail while the other is back above vcm/4.
     - high
     - kf_satdet holds sat until the inputs have been back in range for 2.2 to 2.6 ms. sat now stays high 2.13 to 3.60 ms after it rises in restore_step, and kf_restore restores after both steps in co-simulation.
     - ``satdet_hold``; ``restore_step`` (prints ``sat_rise_ms`` and ``sat_fall_ms``); ``restore_return`` (restore_cosim, both signs).
   * - 41
     - restore_return and restore_step_return read 1.04 to 1.18 ms, the moment the restore begins and pins the output near its old level. The channel does not amplify until the restore is released about 6 ms after the step.
     - medium
     - Each return counts until the last restore after the step has ended and the output stays within 5 mV. The README and the datasheet give the blanking time, T_DETECT plus T_RESTORE (6.0 ms). The limit stays 50 ms.
     - ``restore_return`` (restore_cosim) and ``restore_step_return`` (restore_step), 6.01 to 6.08 ms; the model's offset-step records; tests of the measurement with a return before and after the release and a second restore.
   * - 42
     - lowtone sat at signoff's 30-minute cap (29 minutes of CPU a corner at a 100 us step), so a clean clone's CI on a shared machine ended SIGNOFF FAIL after 36 minutes.
     - medium
     - 1 ms step, 200 points a period of the 5 Hz tone, with the window resampled by a cubic spline. Rows, limits and corners unchanged.
     - The CI run's time in the README: a clean clone's ``bash .ci/run`` took 17 min 11 s on 8 cores, lowtone about 160 to 190 s a corner and restore_cosim, the longest, about 400 s a corner, each under a third of its cap.
   * - 43
     - The output CM at full swing falls to 561 mV at fs, 85 C, 1.98 V; restore_pm is 47.0 deg at ff, 85 C, 1.62 V with high passives; the lock's no_liberty reason said the channel has no logic.
     - low
     - The CM dip is traced to the CMFB sense device of the low output leaving saturation; two schematic trials did not cure it without a cost elsewhere, so it is listed. restore_pm holds at the three corners and is recorded at the crossings. The lock's reason is corrected and copied.
     - ``make crossings`` (skew set) and doc/crossings.md; ``skew_vocm_swing`` in ``signoff/pending``; ``restore_pm`` (locked row).
   * - 44
     - At sf, -20 C, 1.62 V the channel never amplifies after power-up: sat stays high, the restore is held to its 40 ms limit, and the summing nodes reach only 234 mV, because the lvt restore device carries about 0.5 nA there.
     - high
     - None yet. A stronger restore device would lower restore_pm when hot, so the restore path needs a change. The power-up bench now holds the restore to the 40 ms limit when sat never clears, as the logic does.
     - ``make crossings`` (skew set) and doc/crossings.md; ``skew_restore_powerup`` in ``signoff/pending``.
   * - 45
     - Documents overstated: at 85 C +0.3 V steps with 1 us edges can leave sat low; full-swing 5 Hz THD at 85 C needs 40 s; crossed passives move sat's hold.
     - medium
     - Datasheet and README say so.
     - No row.

Rows 1 to 6 come from the first review of the plan, 7 to 10 from its second review, 11 to 16 from the review of the built channel, 17 to 21 from the review of the plan's second round (pseudo-resistor and layout), 22 to 24 from building and running the model, 25 to 34 from the review of the built channel, its layout and its model, 35 to 39 from the review of the plan's third round (fast restore, its logic and the two-channel top), 40 from running the restore benches, 41 to 43 from the review of the built restore, its detector and CI, and 44 from the skew corners of ``make crossings``. The restore rows of 25, 35, 36 and 40 read the channel with kf_restore in co-simulation (restore_cosim) and, for the planted faults, the short benches that apply the same sequence from a source. The figures quoted are from the full ``signoff run`` of 2026-12-25 with the extracted core, and from the make targets named.

Rows added with the model
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Row
     - Figure
     - Covered by
   * - ``model_gain``
     - ``model.gain_err_db``, the model's gain at 200 Hz less the transistor channel's, at most 0.2 dB
     - Model bench at every corner: the parameters come from the capacitor network, the open-loop core, its noise and one pseudo-resistor, never from the channel's gain.
   * - ``highpass`` (stretch)
     - ``model.fhp_hz``, at most 1 Hz
     - Model bench at every corner, beside the transistor channel's own corner (``channel_fhp_hz``).
   * - ``model_gain_db``
     - ``model.gain_db``, 33.5 to 34.3 dB
     - Model bench at every corner, and the fault ``cf_two_units_model``.
