Design review
=============

The plan of sabuf was reviewed before design work by reviewers who had no part in it. They worked concrete cases through the plan by hand and reported the faults below, each with its failing case. A second set of cases came later from reading the plan and the specification. The table gives each fault, its fix in the design, and the run that covers it. Figures that the runs give are in the README's results table, with the run that made each one.

.. list-table:: Faults found in the plan
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The comparator's input pair and M1's gate-drain overlap load the DAC hold node, so C1 = C2 breaks the halving ratio (code 16 up to 24 mV low).
     - blocks rows
     - The comparator reaches vin through transmission gates that conduct only while it is enabled. C1 is C2 plus the residual vin load, set from the follower run (C1 37.85 um square against C2 36.5 um square).
     - channel bench prints ``ratio`` (effective C1 over C1 + C2 + load at code 16); codes_typical, function rows
   * - DR2
     - A strong-inversion constant-gm bias lets the trim step spread by 2 over corners.
     - blocks trim_step
     - The bias pair runs in weak inversion, so the current is n Ut ln(K)/R. M1 to M4 run near gm/Id of 11.
     - trim_step, trim_reach_down, trim_reach_up at every corner
   * - DR3
     - Sinking k units from node b lowers the offset as k rises, the reverse of the reach rows.
     - blocks two rows
     - The sinks carry (31 - k) units, Pa is 2I + 30 units, and the offset rises with k.
     - trim bench prints ``rise_per_code_mv``; reach rows
   * - DR4
     - The line followed vin through the conversion, so the settling rows could not fail.
     - minor
     - A transmission gate holds the line from the reset to the edge on which the fifth p2 falls, so the line kick cannot reach vin through the closed p2 switch.
     - settle_rise and settle_fall; the channel bench prints ``rise_step_mv`` and ``fall_step_mv``
   * - DR5
     - The raw offset (systematic plus 3 sigma) could exceed the trim reach at ss_cold.
     - blocks rows
     - A 10 uA reference, mirror devices for 0.3% ratio sigma, L of 4 um on M1 to M4 and 12 um on Nc and the trim units.
     - calibration_offset_raw; the static bench prints ``trim_code`` and ``search_pinned``
   * - DR6
     - Five decisions leave a residual of 0 to 1 step, one-sided.
     - erodes margin
     - A half-size trim unit is on during the search and off at cal_done.
     - calibration_offset; the controller testbench cases at fractional crossings
   * - DR7
     - Channel-length modulation of Nc counts three times in the code-dependent error at ss_cold.
     - blocks static_error
     - Nc and the trim units at L of 12 um.
     - static_error
   * - DR8
     - At slow transistors, 85 C and rppd bcs, Nc and Pa can leave saturation.
     - blocks a row at a crossing
     - Weak-inversion reference, Pa and Nc sized for saturation margin.
     - ``make crossings``, not built yet (listed in signoff/pending)
   * - DR9
     - Bias-line noise reaches the output about four times.
     - blocks output_noise
     - rppd and cap_cmim filters near 350 kHz on vbp and vbn.
     - output_noise; the noise bench shows rppd noise (``rppd_noise_nv``)
   * - DR10
     - The static bench at 2 MHz throughout would take CI past 30 minutes.
     - erodes margin
     - Calibration at 2 MHz, conversions at 8 MHz.
     - the static run time recorded in the README
   * - Floating hold node
     - After a conversion vin floats on the DAC capacitors, so noise at node a moves vin through M1's gate-source capacitance. A noise bench that fixes vin with a DC source reads low.
     - blocks output_noise
     - The noise bench holds vin with the real DAC in its hold state and sets its DC level through a 1 GH inductor, which makes no noise.
     - output_noise
   * - din capture edge
     - din was "sampled at each p1" with no edge given, so a user could shift every bit by one.
     - blocks function for a user
     - din is captured on the rising clock edge that launches each p1: E3, E7, E11, E15 and E19 counted from the edge E0 that captures start. The benches change din on the falling edge before.
     - the controller testbench (din driven unknown outside its capture cycle); codes_typical
