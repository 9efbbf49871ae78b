# Channel run cost

A whole-channel transient sets the sign-off's time, because the static bench runs it 60 times (20 mismatch samples at three corners). At the first channel a static run took about 620 s of CPU at tt and 900 s at ss_cold, and the whole sign-off took 783 CPU-minutes.

## What set the cost

The cost is in the time points around each logic edge, not in the device count. Each 8 MHz clock edge passed through a kit input buffer, the co-simulated controller, a kit output buffer, the level shifter's own kit inverter and the shifter, and took about 100 time points. The kit cells switch in tens of picoseconds. In addition, ngspice cuts trtol from 7 to 1 for the whole circuit as soon as any XSPICE 'A' device is present, which tightens the truncation error limit on every analog node sevenfold.

## Trials

Each trial is the channel deck at tt (schematic, codes 0, 31, 0 and 16), changed one step at a time and run once on one thread. CPU time is ngspice's user time.

| Deck | CPU s | err_max_mv |
|---|---|---|
| as it was (kit buffers both sides, shifter inverters, 31 trim units, `tran 2n` without a step limit) | 520 | 7.88 |
| plus KLU and a 20 ns step limit | 411 | 7.83 |
| plus controller outputs as a bridge with a flop's 2 kOhm and a 10 fF wire | 364 | 6.67 |
| plus Q and QN from the controller, no inverter in each shifter | 305 | 7.56 |
| plus the trim groups as one device each and the controller inputs as their gate and wire load | 140 | 7.95 |
| the same without KLU | 153 | 7.96 |
| the same with reltol 1e-3 | 83 | 7.88 |
| the same with trtol restored to 7 (`set xtrtol=7`) | 91 | 7.92 |

The figures moved by up to 1.2 mV between trials because the phase edges moved, which is the hold-node fault described in hold_node.md, not a loss of accuracy.

After the hold-node fixes, one static sample (tt, seed 1, schematic) was run twice with everything above in place:

| reltol | CPU s | err_max_mv | offset_trim_mv | offset_raw_mv |
|---|---|---|---|---|
| 1e-4 | 110 | 1.0645 | -0.0576 | -0.0775 |
| 1e-3 | 56 | 1.0631 | -0.0574 | -0.0769 |

The figures agree within 2 uV, so the conversion benches run at reltol 1e-3. The channel bench at tt, which reads vin and the far end against the DAC equation, moved more: err_max_mv 0.84 at reltol 1e-4 against 0.47 at reltol 1e-3, and vin_shift_mv 2.81 against 2.55, because the held charge on vin is integrated less tightly. Both are far inside their limits, and the static rows, which read the far end against vin, do not move.

At reltol 1e-3 one ss_cold static sample stopped with 'timestep too small' at a comparator decision. It finished at reltol 1e-4 (117 s) and, at reltol 1e-3, with a 100 pA current tolerance (abstol=1e-10, 61 s), a 10 uV voltage tolerance (65 s) or trtol 3 (77 s), and still failed without KLU. The conversion benches use abstol=1e-10, and all 60 static runs then finished.

## The drawn follower

Magic extracts each finger of the follower as a device of its own: 149 PSP devices where the schematic has 7. With that netlist in the channel the whole .ci/run took 15 min 59 s on 8 cores and 119 CPU-minutes at commit 2490bc2, and one static run at ff_hot took about 100 s of CPU instead of 59 s. In the same run one ff_hot static sample (seed 17) stopped with 'timestep too small' at 17.76 us.

scripts/merge_fingers.py now merges the fingers that share gate, bulk, source and drain into one device of the summed width with ng set to their count, sums the junction areas and perimeters on the side each finger faces, drops the four dummies (every terminal on one net) and keeps every wiring capacitor. signoff/sabuf.toml names that netlist as the follower's extracted view, which signoff matches against the schematic before it uses it. The core configuration still judges Magic's own netlist.

The failing sample, rerun from its run folder with its seed:

| Follower netlist | Options | CPU s | err_max_mv | offset_raw_mv |
|---|---|---|---|---|
| fingers | as committed | 26, stopped | | |
| fingers | rshunt=1e12 | 100 | 1.396 | -1.100 |
| fingers | reltol 5e-4 | 118 | 1.392 | -1.103 |
| fingers | 10 ns step limit | 106 | 1.392 | -1.103 |
| fingers | gmin 1e-11 | 24, stopped | | |
| fingers | `set xtrtol=5` | 108 | 1.392 | -1.103 |
| merged | as committed | 58 | 1.443 | -1.057 |
| merged | rshunt=1e12 | 58 | 1.446 | -1.054 |

The merged netlist finishes with the options unchanged. Its figures differ from the finger netlist's by about 50 uV because each finger draws its own mismatch there; the channel bench at tt reads err_max_mv 0.440 against 0.454 and dac_ratio 0.5001 against 0.49998, and takes 56 s of CPU against 96 s.

## What the design now uses

- The controller's flops are a bridge with a 2 kOhm output resistance and a wire load, with both polarities, and the level shifter takes both (circuits/controller.spice, circuits/level_shift.spice).
- The trim DAC's binary groups are one device each, of the group's total width, so each group keeps its mismatch.
- The conversion benches run with KLU, reltol 1e-3, a 1 nA current tolerance and `set xtrtol=7`, with a step limit of 20 ns in the channel benches and 50 ns in the static and codes benches.
- The channel benches simulate the extracted follower with its parallel fingers merged.
- The static and codes benches park the clock between conversions. The channel bench keeps it running through its read windows, so clock feedthrough onto the held line is still judged.

**Parked clock lost an edge.** In the first parked stimulus the edge E24 of the third to fifth conversions fell on the parking window's boundary and was dropped by rounding, while the first two kept it. Its new test (tests/test_stimulus.py) found it; the window now starts half a period after E24 and ends half a period before E44.

The README's table gives the CPU time of every bench and corner in the last sign-off run.

The whole .ci/run on a clean clone took 11 min 40 s on 8 cores and 89 CPU-minutes of user time at commit 00a7219, and 12 min 27 s and 95 CPU-minutes at commit 1d5bd49, so 45 to 48 minutes on 2 cores. The static bench is two thirds of it and the comparator's 90 runs a quarter.

With the model bench, its fault, the controller's benches and the flow added, the whole .ci/run took 19 min 3 s on 8 cores and 122.6 CPU-minutes of user and system time at commit 6a58f45, so about 61 minutes on 2 cores. The new parts cost 12.5 CPU-minutes: the model bench 5.5 (most of it the static sequence on transistors that the agreement row needs), its C1 fault 5.3, the flow 1.7 and the logic benches well under 0.1. The static and comparator runs, with decks unchanged since commit 381386d, each took about 30% longer than there, so the sum grew from 84 to 122 CPU-minutes.

## Low-current follower

The aim for the low-current follower was the whole sign-off within 100 CPU-minutes on this machine. The smaller follower and bias changed little in a static run: about 11,500 time points, of which each conversion takes about 1,500 at its clock and phase edges, and about 65 to 75 s of CPU at tt. These trials were made on one static run at tt, from its run folder, four at a time on 8 cores (so each took longer than alone):

| Trial | CPU s | Time points | Figures against the committed options |
|---|---|---|---|
| as committed (20 ns step limit) | 115.6 | 11625 | |
| 50 ns step limit | 107.0 | 10653 | within 1 uV |
| trapezoidal integration | 77.5 | 9235 | trim code 14 instead of 16, static error 3.99 instead of 1.68 mV: rejected |
| vntol 10 uV | 110.1 | 11630 | within 1 uV |

On one comparator run at tt, a step limit of 4 or 5 ns instead of 2 ns took as long or longer (26.1 and 20.4 s against 20.4 s), and reltol 1e-3 instead of 1e-4 gave no clear gain (26.6 and 23.8 s against 35.1 and 24.3 s on two samples, with offsets within 0.002 mV). The static and codes benches now take steps of up to 50 ns, where their clock is parked; the channel benches keep 20 ns, since they time the settling.

The first clean-clone sign-off of the low-current follower (commit 1db71e0) stopped at one static sample: ss_cold sample 15 ended with 'timestep too small' at node vh at 18.26 us, as the comparator powered down at the end of the calibration, with a step limit of 50 or 20 ns alike. A 1 nA current tolerance (abstol 1e-9) lets it finish, and so does reltol 5e-4; the two runs' figures agree within 1 uV, and rshunt=1e12 still stopped. With 1 nA, all 60 static samples finish, and the channel and codes figures moved by under 5 uV.

The spec runs of that sign-off added up to 100.6 CPU-minutes (static 68.8, comparator 24.2, channel 3.6, codes 1.5, the rest 2.5) before the model bench, the faults and the flow, and the whole .ci/run to 113 CPU-minutes. The next clean-clone run, at commit 104b945 with the 1 nA tolerance, took 100.5 CPU-minutes for the whole .ci/run, of which the build and tests take 0.5, with the static bench at 62.9 and the comparator at 20.4 (the README's table). The static runs' only change between the two runs is the current tolerance; how much of their 9% gain comes from it and how much from the machine's load was not measured. The aim of 100 CPU-minutes is reached and not beaten: the static bench's 60 runs and the comparator's 90 are four fifths of the sum, both rows with locked sample counts, and no trial above cut either by more than 7% without moving a figure.

## Drawn DAC, trim DAC and comparator

With the DAC, trim DAC and comparator simulated extracted in every channel bench, a static run does more work: the comparator's merged netlist carries 330 wiring capacitors and a slower latch, and Magic's netlist of the first trim DAC layout carried its 1450 um resistor as 50 rppd segments, each a kit subcircuit with nodes of its own. These trials are one static run at tt without mismatch, from its run folder, ngspice alone on one thread, three at a time on 8 cores (CPU seconds of user time):

| Static run at tt | CPU s |
|---|---|
| drawn blocks extracted, trim resistor in 50 segments, conversion clock from 21 us | 58.2 |
| the same with the trim DAC and comparator from their schematics | 53.7 |
| the same as the first with each resistor chain as one device (a trial netlist only) | 55.4 |

| Static run at tt, two at a time | CPU s |
|---|---|
| conversion clock from 21 us | 87.8 |
| conversion clock from 19 us | 82.9 |

The two tables were run at different times, and the machine's load changed their speed by half between them, so only the figures inside one table compare. Two changes came from them:

- The benches switch to the conversion clock 0.75 us after the calibration ends (19 us) instead of 2.75 us (21 us); the 2 MHz edges in between served nothing and cost about 5% of a static run. The static figures at tt moved by under 3 uV.
- The trim DAC's resistor is drawn as 10 segments of 144.75 um instead of 50 of 28.73 um. The channel bench at tt took 59.8 s against 63.7 s of CPU with the 50 segments (three runs each, one thread, the same err_max_mv within 1 uV and the same dac_ratio).

The first clean-clone sign-off with the drawn blocks (commit 0ce702f, still with 50 resistor segments, while other runs used two of the 8 cores) took 124 CPU-minutes of user time for all of .ci/run. The README's table gives the run at the commit it names.

## Charge-sharing mode

The mode adds a fourteenth level shifter to every channel run (the share switch's own) and the two-channel share bench, about two channel runs at each corner. Three changes bring the sign-off back under 100 CPU-minutes, each with its figures checked against the run before it.

**Truncation factor.** ngspice cuts trtol from 7 to 1 once the controller's A devices are in a deck, and the benches set it again (`set xtrtol`). The conversion and share benches now take it from the stimulus file that scripts/schedule.py writes. Trials, one run each from a run folder, ngspice alone, runs started together on 8 cores:

| Run | xtrtol | CPU s | Time points | Figures |
|---|---|---|---|---|
| static, tt, no mismatch | 7 | 65.0 | 10367 | err_max_mv 2.05229, offset_raw_mv -0.491793 |
| static, tt, no mismatch | 10 | 58.5 | 9206 | 2.05184, -0.491862 |
| static, tt, no mismatch | 15 | 51.4 | 8162 | 2.05222, -0.491882 |
| static, tt, no mismatch | 25 | 42.7 | 7297 | 2.05219, -0.491834 |
| static, ss_cold, sample 1 of the sign-off at 4eb0972 | 7 | 78.7 | 10557 | 2.07219, 0.679551, trim code 16 |
| the same | 25 | 51.7 | 7191 | 2.07159, 0.678747, trim code 16 |
| static, ff_hot, sample 1 of the sign-off at 4eb0972 | 7 | 78.3 | 10569 | 1.84137, 2.44608, trim code 14 |
| the same | 25 | 58.5 | 7388 | 1.84023, 2.44527, trim code 14 |
| channel, tt | 7 | 71.3 | 11297 | err_max_mv 1.849, rise_us 0.9091, vin_kick_mv 28.73, vin_shift_mv 0.238 |
| channel, tt | 15 | 57.9 | 9425 | 1.860, 0.9089, 28.88, 0.237 |
| channel, tt | 25 | 49.7 | 8925 | 1.953, 0.9090, 28.82, 0.236 |

The static bench reads the far end against vin 3 us after the last transfer, and its figures stay within 1.1 uV at 25. The channel bench reads the far end against the DAC equation, which depends on the charge held on vin through every kick, and its error moved 0.1 mV at 25 against 0.01 mV at 15. So the static bench takes 25, and the channel, codes and share benches, which read against the DAC equation or time settling and kicks, take 15.

**One-output level shifters.** Eight of the fourteen shifters drive a block that takes one polarity (the five trim groups, the half unit, and the comparator's clock and enable). They are now level_shift_single, the same latch and true output without the complement stage: four devices fewer each, 32 of the 332 PSP devices of a channel. A static run at tt with them took 66.7 s against 73.2 s (the two started together), with the same figures. benches/level_shift.spice now holds both shifters, each into a line switch, and its delay, swing and idle rows take the worse of the two: 2.82 / 4.06 / 2.52 ns, 3.30 / 3.30 / 3.60 V and 74 / 95 / 82 nA at tt / ss_cold / ff_hot (schematic, sign-off at bb55845). Its first version put the one-output shifter's meter behind the supply source whose current it read for the two-output shifter, so idle_na read 148 nA at tt, both shifters' leak currents together; each shifter now has a meter of its own.

**Comparator ramp.** The ramp now spans 11 decisions instead of 16, centred on the drawn comparator's decisions (comparator.md): 8293 time points against 10330 in a run at tt.

After the three changes, one run each at tt through `signoff sim`, the four started together: static 43.6 s, channel 54.1 s, codes 56.7 s and share 162.4 s of CPU.

The whole .ci/run on a clean clone at commit a1a725b took 15 min 37 s on 8 cores and 96.6 CPU-minutes of user and system time, against 105.4 at 4eb0972 before the mode; `signoff run signoff/sabuf.toml` alone took 80.6 CPU-minutes at bb55845, the README's table per bench. Two more clean-clone runs with unchanged decks and the same figures took 97.8 CPU-minutes (330165f) and 113.7 CPU-minutes (8e00641); the static bench's runs, from each run folder's deck to its log, took 44.2 and 56.2 CPU-minutes in them, against 39.1 in the run at bb55845. The cost of the same sign-off thus spreads by about 15% on this machine, so the 100 CPU-minute aim holds at its usual speed and not at its slowest seen.

## Static samples that stopped, and this machine

With the follower's whole-finger mirrors (Pa, Po and Nc of 6 um fingers, commit 973ac72), static samples stopped with 'timestep too small' in the clean-clone sign-offs, each time a different sample, near a level shifter's edge or in the supply ramp:

| Commit | Static bench options | Samples that stopped |
|---|---|---|
| a165c88 | truncation 25, abstol 1 nA | tt 17 at 0.63 us, ff_hot 1 at 31.19 us |
| 81d66fa | the same with vntol 10 uV | ff_hot 16 at 17.76 us |
| trial at 81d66fa (`signoff sim ... static --samples 20`) | truncation 20, vntol 10 uV | tt 11 at 42.19 us, ss_cold 9 at 0.71 us |
| trial at 81d66fa | truncation 15, vntol 10 uV | none of 60 |
| cca106d | truncation 15, vntol 10 uV | none of 60 |

The three samples of the first two rows were rerun from their run folders, one option changed at a time. Each finished with reltol 5e-4, truncation 20, or abstol 10 nA; tt 17 and ff_hot 1 also with truncation 15 or vntol 10 uV, and ff_hot 16 with vntol 100 uV, rshunt 1e12 or maxord 1, but not with vntol 10 uV. gmin 1e-11 or 1e-10 and itl4 50 did not help. tt 17, run to 2 us, also finished with any one of the follower, DAC, trim DAC or comparator from its schematic, or without KLU. For tt 17 and ff_hot 1 the finished runs' figures agreed within 1 uV. So the stop depends on where the time points fall, not on one block, and a change that rescues one sample stops another. The static bench now takes 15, as the channel, codes and share benches do, which have not stopped in any sign-off; that costs about a fifth of the static bench's time (the truncation table above).

The whole `.ci/run` took 182.8 CPU-minutes at a165c88, 155.4 at 81d66fa and 182.0 at cca106d (the last with layout work beside it) on this machine, against 96.6 at a1a725b on the machine of the runs above. The comparator bench, unchanged since bb55845, took 18.6 CPU-minutes there and 32.6 and 41.5 here, so this machine runs the same decks 1.75 to 2.2 times as slowly, and the aim of 100 CPU-minutes is missed here. The README's table gives each bench.
