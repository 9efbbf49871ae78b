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
     - A transmission gate holds the line from the reset until two cycles after the fifth p2 begins. The fifth p2 stays on until the next start, so a kick that reaches vin decays with C1 still attached and is not stored.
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
     - ``make crossings`` (doc/crossings.md): function error 1.14 mV at ss, 85 C, rppd bcs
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
     - The noise bench holds vin with the real DAC in its hold state (the fifth p2 still on) and sets its DC level through a 1 GH inductor, which makes no noise. Floating, vin lifted the noise to 195 uV at tt and 238 uV at ff_hot with C2 of 2 pF. C1 and C2 are now 3 pF each and C1 stays on vin after the conversion.
     - output_noise
   * - din capture edge
     - din was "sampled at each p1" with no edge given, so a user could shift every bit by one.
     - blocks function for a user
     - din is captured on the rising clock edge that launches each p1: E3, E7, E11, E15 and E19 counted from the edge E0 that captures start. The benches change din on the falling edge before.
     - the controller testbench (din driven unknown outside its capture cycle); codes_typical

The first whole channel, simulated at every corner, was reviewed from its sign-off run and its waveforms. Its findings and their fixes:

.. list-table:: Faults found in the first channel
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - drive rose as the last p2 fell, and the line's kick was stored on vin (7.3 mV at code 31, tt).
     - blocks function_corners
     - drive rises two cycles after the fifth p2 begins, and the fifth p2 stays on until the next start, so a kick decays with C1 on vin. What is left is vin settling back as the transfer's kick on vbp and vbn decays (hold_node.md, three attempts).
     - hold_node_shift (listed in signoff/pending); function_typical, function_corners
   * - R2
     - DAC ratio 0.5106 at tt, because C1 assumed a 150 fF vin load.
     - blocks function_corners
     - C1 and C2 at 3 pF, C1 sized on the load measured in the channel.
     - dac_ratio (0.5 plus or minus 0.004)
   * - R3
     - A static run took 620 s of CPU at tt, and the sign-off 783 CPU-minutes.
     - blocks CI on 2 cores
     - Controller flops as bridges with a flop's output resistance and both polarities, no kit buffers or shifter inverters, trim groups as one device each, KLU, reltol 1e-3, trtol restored to 7, the clock parked between conversions in the static and codes benches (run_cost.md).
     - the CPU table in the README
   * - R4
     - During the supply ramp the shifted phases followed vdd, so p1_high, p1_low, p2 and dac_reset were on together and VH shorted to VL.
     - blocks a product
     - Each level shifter holds out low by a weak pull-up on its complement node and small capacitors for fast ramps, until one input is high (powerup.md).
     - powerup_overlap, powerup_switch at 1 us and 1 ms ramps
   * - R5
     - The offset before trim was read at the first edge of half, the power-up glitch at ss_cold.
     - wrong figure
     - It is read just before the first rise of half between the release of rst_n and cal_done.
     - calibration_offset_raw; tests/test_post.py with a glitch before the release (tests/cases/post)
   * - R6
     - The comparator bench biased the comparator from an ideal source and a diode.
     - wrong figure
     - The bench biases it from the bias block.
     - comparator_offset
   * - R7
     - No schematic carried wire loads.
     - erodes margin
     - Estimated wire capacitance on every net between blocks (circuits/sabuf_channel.spice, circuits/controller.spice, the block benches), 0.1 fF per um of Metal2 on a column floor plan.
     - every channel bench
   * - R8
     - Two decks ran in no configuration.
     - minor
     - controller_check and switch_check are removed; the level shifter and the line switch have benches of their own.
     - level_shift_delay, level_shift_swing, level_shift_idle, switch_ron, switch_leak
   * - R9
     - The noise bench never gave a figure: its operating point failed and vh had no AC value.
     - blocks output_noise
     - The hold level comes through a 1 GH inductor with the DAC in its hold state, and the hold source is the noise input.
     - output_noise
   * - R10
     - Comparator offset sigma 0.70 to 0.91 mV, 43 of 90 runs failed with timestep too small.
     - blocks comparator_offset
     - A 450 um2 input pair with rppd loads of twice the area and a larger latch, biased from the bias block in its bench, and a 2 ns step limit on the bench's transient, with which all 90 runs finish (comparator.md). Sigma reads 0.42 to 0.47 mV.
     - comparator_offset

The channel that met its specification with the first follower (sign-off at commit aef126b) was reviewed from a clean-clone sign-off run, its waveforms and the model's printed parts. Its findings and their fixes, which are the low-current follower:

.. list-table:: Faults found in the channel that met its specification
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - M1's gate (9.2 pF) was 60% of vin's 15.5 pF, so vin followed node a by 0.60. The line connection kicked vin by 177 mV (first conversion, tt), hold_node_shift read 1.82 to 2.57 mV, and vbp and vbn reached the line with gains of -2.80 and -2.26.
     - blocks a row of the project's own
     - Branches of 12 uA with M1 to M4 at 120 um by 4 um (1.44 pF of gate on M1), C1 and C2 raised to 3.75 pF, and 1 pF on node c that divides the kick M3's gate-source capacitance passes to node c when the line connects (hold_node.md, attempt 4).
     - hold_coupling (model coupling), vin_kick and hold_node_shift at every corner
   * - R12
     - The quiescent current read 261.3 uA at ff_hot, and the datasheet showed tt only.
     - wrong figure for a user
     - The low-current follower and a 15 uA bias reference; the README and the datasheet give the current at every corner.
     - quiescent_low (at most 60 uA at tt); channel ``iq_ua`` at every corner
   * - R13
     - trim_step read 1.396 of 1.5 mV at ff_hot and trim_reach_up 13.6 of 12 mV at ss_cold, 12.9 mV at the crossing ff, -20 C, wcs. The step spread by 1.55 with temperature.
     - erodes margin
     - The trim units mirror a Vsg-over-R generator inside the trim DAC, whose current falls with temperature as M1's gm does, and the generator's balance source returns the 15 mid-code units, so the mid-code offset no longer drifts with the ratio of two references (trim.md).
     - trim_step, trim_reach_down, trim_reach_up at every corner; the trim bench in ``make crossings`` (crossings.md)
   * - R14
     - The 60 static samples picked trim codes 15 to 19 only: the pairs were several times larger than matching needs.
     - cost
     - The pairs are sized for the coupling and the noise: 480 um2 each instead of 3200 um2.
     - calibration_offset_raw; the static bench's ``trim_code`` and ``search_pinned``
   * - R15
     - A clean-clone CI took 234 CPU-minutes on a machine where one static run took 112.6 s of CPU, near CI's 120 minutes on 2 cores.
     - blocks CI on a slow machine
     - The static and codes benches step up to 50 ns where their clock is parked (7% of a static run); the smaller follower and bias change nothing else in the run cost. The sum is in the README's CPU table.
     - the README's CPU table
   * - R16
     - The static bench's operating point converged only through ngspice's transient fallback.
     - wrong start state
     - With the supplies at 0 V, the bias block's filter-bypass timer is a capacitor between two off transistors, and some ss_cold samples left its node singular. The conversion benches hold that node at 0 V for the operating point (static_op.md).
     - every static run (no fallback in its log)

The plan of the low-current follower, the charge-sharing mode and the drawn blocks was reviewed before the work. Its findings:

.. list-table:: Faults found in the plan of the low-current follower and the mode
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Po split
     - Halving Po in the charge-sharing mode moves Vsg3 - Vsg4 by about -23 mV, since M3 carries Po's current and M4 Nc's.
     - blocks the mode
     - The mode keeps the normal bias; a lower current would scale every branch through the bias reference. share_en only opens the share switch, so no branch current changes with the mode.
     - share bench at every corner in the sign-off at bb55845: the function error with the mode on is 2.03 / 1.55 / 1.52 mV against 2.03 / 1.56 / 1.45 mV off, and the vdd charge per conversion is the same within 0.5%
   * - Same-direction sharing
     - Sharing halves a step only where neighbours move in opposite directions; lines that all rise keep the full step.
     - blocks the mode's claim
     - The share bench runs opposite steps, both rising and one line stepping beside one that stays, mode off and on; the datasheet says what the mode does not save. A group of one channel was not run.
     - share bench, sign-off at bb55845: opposite steps leave 290 instead of 580 mV and settle in 0.69 instead of 0.91 us at tt; both rising keep 580 mV and 0.91 us; share_settle 0.91 / 1.04 / 0.80 us
   * - One d_cosim a run
     - Icarus's vvp engine runs once in a process, so two channels cannot each carry a controller.
     - blocks the two-channel bench
     - One d_cosim holds both controllers in the two-channel bench (logic/sabuf_ctrl_pair_cosim.sv, with its outputs on two 29-bit ports, since ngspice's Icarus interface never finishes a port wider than 32 bits).
     - share bench at every corner, both channels calibrated (share_function)
   * - Moderate inversion and the LSB
     - At a coupling of 0.2, M1 sits in moderate inversion, so an LSB sized by 2 n Ut I_lsb / I would give steps of about 2.5 mV.
     - blocks trim_step
     - The LSB is sized from the simulated gm: an operating point during the sizing read 131 uS at 13.9 uA in M1 (gm/Id 9.5) at tt, so a 1.1 mV step takes about 0.07 uA a unit, 1/16 of the trim generator's current; the trim bench then sets it.
     - trim_step at every corner
   * - Kick at a coupling of 0.2
     - A coupling of 0.2 still leaves a kick of about 65 mV on vin, since node a falls about 0.33 V when the line connects.
     - erodes margin
     - The aim is 70 mV; 1 pF on node c halves what reaches node a, and the coupling is 0.17 to 0.18.
     - vin_kick at every corner

The channel with four drawn blocks and the charge-sharing mode (sign-off at commit 73e0b1c) was reviewed from a clean-clone sign-off run and from runs outside the project's benches: the static sequence at -20 and 85 C with tt and ss transistors and 10 mismatch samples, the same with the trim code held through the trim's inputs, and an ``.ac`` run from vdd to the far end. Its findings and their fixes:

.. list-table:: Faults found in the channel with four drawn blocks
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R17
     - The raw mid-code offset rose by 1.9 to 2.5 mV from -20 to 85 C in every sample alike. Calibrated at -20 C and converting at 85 C with its code held, the worst of 10 ss samples read 5.6 mV.
     - erodes margin
     - The mirror ratios Pa/Nc and Po/Nc moved by 0.8% over the range, because Pa, Po and Nc had 14.4 to 14.9 um fingers and the bias diodes 6 um ones. Pa, Po and Nc are now whole fingers of the bias diodes (offset_drift.md).
     - model_drift at every corner (0.042, 0.039 and 0.148 mV at tt, ss_cold and ff_hot in the clean-clone sign-off at cca106d); ``make drift`` (drift.md)
   * - R18
     - The line switch stayed open through the calibration, so the first conversion started from a line at 0 V and needed up to 2.4 us (code 31, ss_cold).
     - blocks a row for a user
     - The controller closes the line switch with cal_done, after the last comparator decision, while the DAC holds mid-scale, and opens it at the first conversion's E1.
     - first_settle (channel bench, code 0) and first_settle_31 (share bench, code 31) at every corner; cocotb test_drive_after_calibration (0.40, 0.70 and 0.56 us, and 0.88, 1.28 and 0.66 us, in the clean-clone sign-off at cca106d; logic_bench 0 of 17 failed)
   * - R19
     - vdd reached the far end at -48 dB at 1 kHz, -37 dB at 100 kHz and -27 dB at 1 MHz; no bench showed it.
     - missing figure
     - The psrr bench and the datasheet's plot. The worst frequency, near 1.2 MHz, is set by two paths of equal size: the trim DAC's balance_gate wiring to the group drains (drawn layout), and vdd ripple on the bias core's PMOS gate that reaches vbp and vbn unequally. Trials on copies reach -39.4 dB at best and each slows the bias start-up, so the mend waits for the trim DAC and the bias to be drawn to the column (psrr.md).
     - psrr bench at every corner (worst -26.7, -26.9 and -26.5 dB near 1.2 MHz, ``signoff sim`` at cca106d); the aim of -40 dB is missed
   * - R20
     - The error at code 31 minus that at code 0 read -2.4 to -3.7 mV, alike in every sample.
     - erodes margin
     - The model's parts name the cause: Nc's output conductance, counted three times, gives two thirds, Pa a fifth, and M1 and M3's drain-source voltage under 0.25 mV together. Nc at L of 24 um brought it to -1.9 mV at tt but slowed the bias start-up past 3 us, so it was not kept (gain_error.md).
     - the static bench's ``gain_mv`` at every corner (-2.67 to -2.78, -2.62 to -2.73 and -2.60 to -2.71 mV over 20 samples in the clean-clone sign-off at cca106d); the aims of 1 mV of gain error and 2 mV of static error are missed

The plan for the whole drawn channel, the drift and standby was reviewed before this work. Its findings, and those that stay open until standby and the drawn channel are built:

.. list-table:: Faults found in the plan of the drawn channel, the drift and standby
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Standby clock
     - Every controller output is registered, so standby acts on a clock edge, and with the clock running the 34 flops draw 2 to 10 uA of dvdd that the d_cosim controller never shows.
     - blocks a standby row
     - Open: the controller gates its own clock in standby, and dvdd's standby current comes from the routed controller's power report.
     - not built
   * - Start-up latch
     - The bias's start-up latch cannot be re-armed for a wake: left alone the core stays off, pulled low its kick device pushes about 10 uA.
     - blocks the wake
     - Open: a device off in standby in the kick path, or a re-arm pulse at wake, with every bias line at its rail in standby.
     - not built
   * - Standby at reset
     - stby high at reset release makes the search pin at 0 or 31 with the bias off, kept since no recalibration follows.
     - blocks calibration
     - Open: calibration waits for stby low and restarts if stby comes during it; a stby inside a conversion takes effect at E24; the wake wait is counted in time.
     - not built
   * - Listing the drawn channel
     - Listing only the drawn channel_analog would move ten locked rows of the block benches back to schematics and leave dac_c1_small caught by nothing.
     - blocks rows
     - Open: each block keeps its own layout key for the block benches, and channel_analog is listed for the whole-channel benches.
     - not built
   * - Drift and wake run cost
     - A transistor drift bench and a wake bench with mismatch samples would add about 90 CPU-minutes.
     - blocks CI time
     - The drift row is the model's (model_drift), and the two-temperature transient is ``make drift``, outside CI, recorded once. The wake's half stays open with standby: it is shown in the channel bench at nominal.
     - model_drift; doc/notes/drift.md

.. list-table:: Faults found in the documents
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R21
     - Timing tables allowed a start at E24 at 8 MHz, cutting the line's settling short; vh and vl had no source impedance.
     - misleads a user
     - Timing and ports tables give the 2 us slot and 1 kOhm source.
     - documents
