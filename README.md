# sabuf

sabuf is one column channel of a small-panel LCD source driver on IHP SG13G2. A serial 5-bit code, LSB first, is converted by a two-capacitor charge-redistribution DAC between the gamma references VL and VH. A two-stage replica-diode PMOS source follower copies the DAC level onto the data line (3 kOhm and 10 pF) with no op-amp. At power-up a 5-bit current trim, searched by a clocked comparator and a SystemVerilog controller, cancels the follower's residual offset.

```
 din,start,clk,rst_n,share_en (dvdd)         VH  VL
        |                                     |   |
   [sabuf_ctrl.sv] --Q,QN--> [level_shift] --> [dac] --vin--+--> [follower] --fo--[line_switch]--out-- line
        |      +--share--------------------------------------------------------[share_switch]--+-- share bus
        ^      +--trim, half--> [level_shift] --> [trim_dac] -----+
        |      +--cmp_en, cmp_clk--> [level_shift] --> [comparator] <-- vin, fo
        +------------------------------- cmp_out (dvdd)
                            [bias] --filtered vbp, vbn--> every source and sink
```

## Results

The follower, DAC, trim DAC and comparator are drawn (layout/) and every bench simulates them extracted, mismatch runs included. The bias block, the level shifters, the line and share switches and the controller are simulated from their schematics, and signoff therefore prints the channel rows as "on the schematic". Every figure below comes from `signoff run signoff/sabuf.toml` at commit bb55845 (SIGNOFF PASS), with the row's mismatch samples where it has them; the drawn blocks' own configurations, whose files have not changed since, from the sign-off in `.ci/run` on a clean clone at commit 01cf638. The model rows come from the error and noise model (model/), whose parameters come from block runs at the same corner on the same netlists, the extracted blocks included. The logic rows come from the controller's RTL in Icarus, and the flow rows from the controller routed by the kit's stock OpenROAD flow. signoff/pending lists the rows that are not met; it is empty. doc/datasheet.md gives the same figures as a datasheet, with plots and a comparison with the first follower.

The margin column holds two aims of the project that are not rows: output noise at most 127 uV at every corner, and trim step and reach each at least 10% inside their limits (at most 1.35 mV, at least 13.2 mV) at every corner and at the four crossings of `make crossings` (doc/crossings.md).

| Row | Limit | tt | ss_cold | ff_hot | Margin |
|---|---|---|---|---|---|
| function_typical, function_corners (mV) | 8 | 1.86 | 1.38 | 1.29 | |
| settle_rise (us) | 2 | 0.91 | 1.04 | 0.80 | |
| settle_fall (us) | 2 | 0.58 | 0.59 | 0.57 | |
| quiescent_current (uA; the row is at tt, the other corners are printed) | 260 at tt | 55.5 | 44.0 | 71.9 | |
| static_error (mV, worst of 20 samples) | 8 | 2.46 | 2.69 | 2.72 | |
| calibration_time (us) | 20 | 16.25 | 16.25 | 16.25 | |
| calibration_offset (mV, mean minus and plus 3 sigma) | 5 | -1.39, 1.79 | -1.29, 1.48 | -1.32, 1.84 | |
| calibration_offset_raw (mV, mean minus and plus 3 sigma, reported) | | -5.85, 3.93 | -6.46, 3.32 | -4.50, 5.17 | |
| codes_typical (mV) | 6 at tt | 0.79 | | | |
| output_noise (uV, estimate from .noise) | 150 | 97.0 | 86.7 | 108.6 | aim 127: met, 108.6 at worst |
| trim_step (mV) | 0.5 to 1.5 | 1.152 to 1.157 | 1.221 to 1.229 | 1.082 to 1.085 | aim 1.35: met, 1.288 at worst (ss_hot_bcs, schematic trim DAC) |
| trim_reach_down, trim_reach_up (mV) | 12 | 18.5, 17.3 | 19.6, 18.4 | 17.3, 16.3 | aim 13.2: met, 15.4 at worst (ff_hot_low, schematic trim DAC) |
| comparator_offset (mV, sigma of 30 samples) | 1 | 0.362 | 0.381 | 0.387 | |
| bias_startup (us, 1 us ramp; 1 ms ramp reads 0) | 3 | 1.72 | 2.22 | 1.30 | |
| model_codes (mV, model, all 32 codes at VH 1.5 V) | 6 | 0.75 | 0.82 | 1.29 | |
| model_monotonic (model) | 1 | 1 | 1 | 1 | |
| model_agreement (mV, model against the extracted blocks, code by code) | 1.5 | 0.042 | 0.092 | 0.017 | |
| model_noise (uV, model) | 150 | 99.4 | 88.9 | 111.2 | aim 127: met |
| logic_bench (failed cocotb tests, RTL) | 0 | 0 of 16 | | | |
| logic_reset (unknown outputs under reset, RTL) | 0 | 0 | | | |
| flow_setup_slow, flow_hold_slow (ns, 5% derate) | 0 | 78.85, 0.268 | | | |
| flow_setup_fast, flow_hold_fast (ns, 5% derate) | 0 | 79.51, 0.113 | | | |
| flow_routing (detailed-route violations) | 0 | 0 | | | |

The trim step and reach at the crossings come from one `make crossings` run at commit 194b575 (trim.md). The stretch rows are printed and gate nothing: static error is met (2.72 mV against 5 mV), and the 1 us settling is missed on the rise at ss_cold (1.04 us), where the 12 uA branch slews the 10 pF line at about 1.2 V/us.

The model's noise budget, from its parts in the same run (uV rms, 1 kHz to 10 MHz):

| Part | tt | ss_cold | ff_hot |
|---|---|---|---|
| follower devices | 54.1 | 49.1 | 59.9 |
| bias lines through vbp and vbn | 82.8 | 73.5 | 93.0 |
| line resistor and switch | 10.2 | 9.2 | 11.4 |
| total | 99.4 | 88.9 | 111.2 |

Rows of the project's own, from the same run:

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| quiescent_low (uA) | 60 at tt | 55.5 | | |
| hold_coupling (model, vin's share of node a's move) | 0.2 | 0.156 | 0.140 | 0.175 |
| vin_kick (mV) | 70 | 28.9 | 23.8 | 33.9 |
| hold_node_shift (mV) | 0.5 | 0.24 | 0.24 | 0.27 |
| dac_ratio | 0.496 to 0.504 | 0.5000 | 0.5001 | 0.5000 |
| powerup_overlap, powerup_switch, powerup_share (ns, 1 us and 1 ms ramps) | 0 | 0 | 0 | 0 |
| level_shift_delay (ns, both shifters) | 5 | 2.82 | 4.06 | 2.52 |
| level_shift_swing (V) | 3.25 | 3.30 | 3.30 | 3.60 |
| level_shift_idle (nA) | 200 | 74 | 95 | 82 |
| switch_ron (Ohm) | 500 | 213 | 229 | 166 |
| switch_leak (pA) | 1000 | 0.03 | 0.003 | 25.9 |
| share_ron (Ohm) | 2000 | 1081 | 1118 | 873 |
| share_leak (pA) | 1000 | 0.006 | 0.002 | 4.9 |
| share_settle (us, mode on, two channels) | 2 | 0.91 | 1.04 | 0.80 |
| share_function (mV, mode on, two channels) | 8 | 2.03 | 1.55 | 1.52 |
| share_overlap (ns, share and line switch together) | 0 | 0 | 0 | 0 |

The charge-sharing mode, from the share bench in the same run (two channels on one share bus, each with its own calibration and 3 kOhm and 10 pF line; the mode off for four conversions, then on for four). Settling is from the fifth p2 to within 6 mV, the step is what the follower still has to make when its line connects, and the charge is the vdd charge a channel draws in one conversion slot (46 cycles at 8 MHz):

| Figure, off / on | tt | ss_cold | ff_hot |
|---|---|---|---|
| opposite steps, settling (us) | 0.91 / 0.69 | 1.04 / 0.75 | 0.80 / 0.65 |
| opposite steps, step left (mV) | 580 / 290 | 581 / 290 | 580 / 290 |
| both rising, settling (us) | 0.91 / 0.91 | 1.04 / 1.04 | 0.80 / 0.80 |
| both rising, step left (mV) | 580 / 580 | 581 / 580 | 580 / 580 |
| vdd charge per conversion (nC) | 0.332 / 0.333 | 0.264 / 0.266 | 0.427 / 0.428 |

Sharing halves the step only where neighbours move in opposite directions, and saves no supply charge, since the class-A follower draws its current whether Po charges the line or M3 takes it. doc/datasheet.md (Charge-sharing mode) says when to use it.

Each drawn block alone, in its own configuration of kind analog (extracted layout, same run; doc/notes/layout.md):

| Configuration | Row on the block alone | Limit | tt | ss_cold | ff_hot | drc, lvs | Area (um2) | Wiring (fF) | Planted fault |
|---|---|---|---|---|---|---|---|---|---|
| signoff/core.toml, follower | tracking (mV), trim code 16 | 3 | 1.49 | 1.49 | 1.48 | clean, 8 devices match | 5713 | 467 | well_tie_vdd, caught by lvs |
| signoff/dac.toml, DAC | ratio at code 16 into the follower's 20.5 fF | 0.496 to 0.504 | 0.5005 | 0.5005 | 0.5005 | clean, match | 13970 | 238 | c2_unit_on_c1, caught by the ratio row |
| signoff/trim_dac.toml, trim DAC | spread, largest over smallest step | 1.2 | 1.0005 | 1.0005 | 1.0005 | clean, match | 6562 | 892 | trim_group_short, caught by the spread row |
| signoff/comparator.toml, comparator | wrong decisions at plus and minus 2 mV, vin 1.3, 1.6 and 1.9 V | 0 | 0 | 0 | 0 | clean, match | 22394 | 1512 | none |

![drawn blocks](doc/layout.png)

The planted faults of signoff/sabuf.toml are each caught in the same run: dac_c1_small (C1's plates drawn for 1.5 pF in layout/dac.tcl) fails model_codes at 51.0 to 51.4 mV, and search_sign (the search keeps the trial bit on the wrong comparator sign) fails logic_bench with 16 of 16 tests failed.

At the slowest conversion clock that the datasheet allows, 2 MHz, the line connects 1 us after the last transfer. `make slow-clock` and one run at the other corners (doc/notes/slow_clock.md, commit 194b575, outside CI) read a rise of 1.66, 1.79 and 1.55 us and a fall of 1.32, 1.33 and 1.32 us at tt, ss_cold and ff_hot, within 2 us.

doc/notes/layout.md describes the drawn blocks (with layout_dac.md, layout_trim_dac.md and layout_comparator.md), doc/notes/trim.md the trim DAC, doc/notes/bias_units.md the bias, doc/notes/hold_node.md the hold node, doc/notes/static_op.md the conversion benches' operating point, doc/notes/model.md the model, doc/notes/logic_bench.md the controller's benches, doc/notes/flow.md the flow, doc/notes/share_switch.md the share switch and doc/notes/share_bench.md the two-channel share bench. doc/design_review.rst keeps the review's findings with their fixes and the runs that cover them.

## Run cost

Seconds of each bench's runs in `signoff run signoff/sabuf.toml` at commit bb55845, one thread a run, from each run folder's deck to its log. The model bench runs its static sequence beside its block runs, so its figure is the CPU time of its simulations as the bench prints it. The static bench's runs are 20 samples at each corner, the comparator's 30. The channel benches simulate the drawn blocks extracted, the follower, trim DAC and comparator with their parallel fingers merged (doc/notes/run_cost.md). The drawn blocks' own configurations did not change, and their line is from the clean-clone run at 01cf638.

| Configuration and bench | tt | ss_cold | ff_hot | Sum (CPU-minutes) |
|---|---|---|---|---|
| sabuf static | 747 s | 807 s | 791 s | 39.1 |
| sabuf comparator | 406 s | 358 s | 352 s | 18.6 |
| sabuf share (two channels, the mode off and on) | 149 s | 140 s | 158 s | 7.4 |
| sabuf model | 78 s | 97 s | 79 s | 4.2 |
| sabuf channel | 42 s | 45 s | 44 s | 2.2 |
| sabuf codes | 69 s | | | 1.1 |
| sabuf startup, powerup (two ramps each) | 37 s | 49 s | 36 s | 2.0 |
| sabuf noise, trim, level_shift, switch | 19 s | 24 s | 15 s | 1.0 |
| sabuf flow (one run, no corners; the command's wall time) | 89 s | | | 1.5 |
| sabuf logic, reset (no corners) | 1 s | | | 0.02 |
| sabuf fault dac_c1_small (the model bench at each corner) | 88 s | 77 s | 77 s | 4.0 |
| sabuf fault search_sign | 1 s | | | 0.02 |
| dac, trim_dac, comparator, core: their benches (dac_ratio, trim_spread, comparator_decision, tracking; run at 01cf638) | 15 s | 16 s | 15 s | 0.8 |
| total of the benches above | | | | 81.9 |

`signoff run signoff/sabuf.toml` alone took 12 min 0 s on 8 cores and 80.6 CPU-minutes of user and system time. The whole .ci/run on a clean clone at commit a1a725b (build, tests and `signoff run` on all five configurations, each ending SIGNOFF PASS, with the same figures) took 15 min 37 s on 8 cores and 96.6 CPU-minutes of user and system time, so about 48 minutes on 2 cores of this machine, within the aim of 100 CPU-minutes. Two later clean-clone runs, with the same decks for every bench and the same figures to the last digit, took 97.8 CPU-minutes (commit 330165f) and 113.7 CPU-minutes (commit 8e00641, 18 min 10 s): the machine's speed under eight parallel runs moves by that much, and the static bench's 60 runs alone took 44.2 and 56.2 CPU-minutes in those two. The aim is met at this machine's usual speed, with no margin against that spread. The mode added a fourteenth shifter to every channel run and the share bench, 7.4 CPU-minutes; three changes paid for it and for the 5% over the 100 CPU-minute aim at 01cf638 (doc/notes/run_cost.md): the truncation factor of each conversion bench taken from its schedule, 25 for the static bench and 15 for the benches that time settling or read against the DAC equation, with the figures checked against the run before; one-output level shifters on the eight lines whose block takes one polarity, 32 PSP devices fewer in every channel run; and the comparator's ramp centred on its decisions, 11 decisions instead of 16. The static bench's 60 runs and the comparator's 90, whose sample counts are locked, are still two thirds of the sum.

## Set-up and use

You need ngspice 45, Icarus Verilog, Magic, KLayout, Yosys, OpenROAD with OpenROAD-flow-scripts in FLOW_HOME, Python 3.11 and the IHP SG13G2 kit under PDK_ROOT. `make venv` installs numpy, scipy, matplotlib, pytest, cocotb and klayout into build/venv. The project also needs `signoff`, the sign-off command installed on the machine. Its last line is the verdict, and only SIGNOFF PASS is signed off.

| Command | What it does |
|---|---|
| `make layout` | draws the follower, DAC, trim DAC and comparator with Magic into build/layout/ and extracts them into build/extracted/ |
| `make plots` | redraws doc/layout.png, the drawn blocks at one scale, and prints their areas |
| `make demo` | builds the controller and runs the whole channel at tt, printing each conversion |
| `make logic-bench` | runs the controller's cocotb calibration bench in Icarus, ending with `failed = N` |
| `make logic-reset` | runs the Icarus reset test, ending with `unknown = N` |
| `make flow` | puts the controller through the kit's stock OpenROAD flow in build/flow and prints its slack and route violations |
| `make datasheet` | redraws the datasheet's plots (doc/transfer.png, settling.png, startup.png, psrr.png) from the run folders of the last sign-off in build/signoff/sabuf |
| `make check` | runs the tests (controller testbench, measurement scripts) and `signoff run` on each configuration in signoff/ |
| `make crossings` | runs each block's shortest bench and the channel once at four crossings of the specification's ranges (outside CI, doc/crossings.md) |
| `make slow-clock` | runs the channel once at tt with a 2 MHz conversion clock, the slowest the datasheet allows (outside CI, doc/notes/slow_clock.md) |
| `make drift` | calibrates each of 10 mismatch samples at one end of -20 to 85 C and converts at the other with the trim held, at tt and ss (outside CI, doc/notes/drift.md) |

## Ports

| Port | Direction | Level | Use |
|---|---|---|---|
| vdd, vss | supply | 3.3 to 3.6 V | analog supply |
| dvdd | supply | 1.2 V (1.08 to 1.32 V) | logic supply |
| vh, vl | input | 1.3 to 1.9 V | gamma references |
| clk | input | dvdd | 2 to 10 MHz, 2 MHz during calibration |
| rst_n | input | dvdd | low resets; the release starts the calibration |
| start | input | dvdd | a one-cycle pulse starts a conversion |
| din | input | dvdd | code bit, LSB first, sampled at E3, E7, E11, E15 and E19 |
| share_en | input | dvdd | charge-sharing mode, sampled with start at E0 |
| out | output | 1.3 to 1.9 V | data line; driven toward mid-scale from cal_done to the first conversion's E1 |
| share | inout | 1.3 to 1.9 V | share bus; tie the share ports of a group of neighbouring channels together |
| cal_done | output | dvdd | high once the trim is set; the line switch closes on the same edge |

## Conversion timing

din is sampled on rising clk edges counted from the edge E0 that samples start. Drive din from the falling edge before each capture edge. share_en is sampled at E0 with start, so a whole conversion runs in one mode; set it with start.

| Edge | Event |
|---|---|
| E0 | start and share_en sampled |
| E1 | drive falls, the line holds its level |
| E2 | share rises if share_en was high at E0: out joins the share bus |
| E3, E7, E11, E15, E19 | din captured as bit 0 to bit 4 (LSB first) |
| E20 | share falls, out leaves the share bus |
| E21 | fifth p2, settling is timed from here; it stays on until the next start |
| E23 | drive rises, the line follows the new level |
| E24 | earliest edge that samples the next start |

share stays low under reset, during the calibration and while the supplies ramp, and share and drive are never high together.

The line switch also closes with cal_done, after the calibration's last comparator decision, while the DAC still holds mid-scale, so the line charges toward mid-scale (about 1.2 V/us, the 12 uA of Po into 10 pF) until the first conversion's E1. A start right after cal_done is accepted, and the first conversion then begins from a partly charged line.

doc/notes/logic.md gives the full timing and the calibration sequence.
