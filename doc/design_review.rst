Design review findings
======================

The plan was reviewed twice before design work, by reading it against the specification. Each finding below is kept with its failing case, its severity, what was done, and the row or run that now covers it. Rows are those of ``signoff/kurvefront.toml``; each runs at tt, ss_cold and ff_hot unless the table says otherwise.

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
     - ``vocm``, ``vocm_mismatch`` (20 mismatch samples, 589 to 617 mV), ``tail_headroom``, ``pm_cm``.
   * - 4
     - 8 um NMOS loads make 4.1 uVrms of flicker noise against a 1.5 uV line.
     - medium
     - Loads are 20 um long.
     - ``noise`` at every corner.
   * - 5
     - gmin and junctions set the pseudo-resistor in ngspice, and .noise does not see it.
     - medium
     - Eight minimum-diffusion elements, gmin 1e-15 in every deck (``[spice]`` options), a pseudores bench, and the noise estimate 2kT/(pi^2 R Cin^2). The element wells now sit on the output (case 8), which leaves R at 0.15 TOhm at ff_hot.
     - ``pseudo_r`` (pseudores bench, open at ff_hot), ``noise``.
   * - 6
     - With Cf doubled the model follows the patched circuit, so no model row fails.
     - medium
     - Not built yet. The model prints its own gain, held by a row of the project, and the Cf fault gets a second entry on that row.
     - Listed in ``signoff/pending`` until the model exists.
   * - 7
     - A CM step at the electrodes turns the input pair off. The fixed half of the loads pulls stage 1 down, both outputs go to vdd, and the pseudo-resistors hold the summing nodes there.
     - high
     - Two lvt steering devices with gates on vbn share the tail and take it when the summing nodes rise, feeding stage 1 equally so the CMFB keeps control.
     - Own row ``recover`` (recover bench, start with outputs and summing nodes at vdd). Without the steering devices it reads 1800 mV at tt.
   * - 8
     - Floating pseudo-resistor wells leak to the substrate through a string of TOhm, so the summing nodes fall far below 0.6 V when hot.
     - high
     - The kit's n-well diode with the drawn well area is on the well, and the well is tied to the output, which supplies its leakage. The floating arrangement dropped 373 mV at ff_hot.
     - Own row ``sum_cm`` (dc bench, 500 to 700 mV).
   * - 9
     - At +-0.25 V of output swing both DDA pairs are fully switched, so the CM loop loses its gain at the peaks.
     - medium
     - Each DDA pair has split half tails with 250 kOhm between the sources, a linear range of about +-0.25 V.
     - Own row ``vocm_swing`` (swing bench, lowest and highest CM at full swing).
   * - 10
     - The noise row leaves out the pseudo-resistor noise, which dominates if R comes out low.
     - medium
     - ``vin_uvrms`` is the root sum of squares of the .noise result and the estimate, and both parts are printed.
     - ``noise``, worst 5.56 uVrms at ff_hot.

Rows 1 to 6 come from the first review and 7 to 10 from the second. The figures quoted are from the full ``signoff run`` on the schematic of 2026-12-25.
