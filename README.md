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

Every analog block is drawn (layout/), each at most 80 um wide, and every bench simulates them extracted, mismatch runs included. The routes between the blocks are not drawn yet and keep estimated wire loads, and the controller is a co-simulated model of its RTL, so signoff still prints the channel rows as "on the schematic". Every figure below comes from `.ci/run` on a clean clone at commit 6e65b74, where `signoff run` ended SIGNOFF PASS on all ten configurations, with the row's mismatch samples where it has them. The model rows come from the error and noise model (model/), whose parameters come from block runs at the same corner on the same netlists, the extracted blocks included. The logic rows come from the controller's RTL in Icarus, and the flow rows from the controller routed by the kit's stock OpenROAD flow. signoff/pending lists the rows that are not met; it is empty. doc/datasheet.md gives the same figures as a datasheet, with plots and a comparison with the first follower.

The margin column holds aims of the project that are not rows: output noise at most 127 uV; trim step and reach each at least 10% inside their limits (at most 1.35 mV, at least 13.2 mV), also at the four crossings of `make crossings` (doc/crossings.md); static error at most 2 mV and gain error at most 1 mV in magnitude, at every corner and sample; and supply rejection of -40 dB or better from 1 kHz to 10 MHz. The last three are missed.

| Row | Limit | tt | ss_cold | ff_hot | Margin |
|---|---|---|---|---|---|
| function_typical, function_corners (mV) | 8 | 1.26 | 1.07 | 1.41 | |
| settle_rise (us) | 2 | 0.90 | 1.03 | 0.79 | |
| settle_fall (us) | 2 | 0.58 | 0.59 | 0.57 | |
| quiescent_current (uA; the row is at tt, the other corners are printed) | 260 at tt | 56.2 | 44.6 | 72.6 | |
| static_error (mV, worst of 20 samples) | 8 | 2.94 | 3.01 | 2.40 | aim 2: missed at every corner, 3.01 at worst |
| gain error, code 31 minus code 0 (mV, static bench's gain_mv, 20 samples; printed, not a row) | | -2.69 to -2.76 | -2.64 to -2.72 | -2.63 to -2.70 | aim 1: missed, -2.76 at worst |
| calibration_time (us) | 20 | 16.25 | 16.25 | 16.25 | |
| calibration_offset (mV, mean minus and plus 3 sigma) | 5 | -2.37, 1.92 | -2.28, 1.88 | -2.14, 1.91 | |
| calibration_offset_raw (mV, mean minus and plus 3 sigma, reported) | | -4.60, 4.29 | -4.54, 4.09 | -4.36, 4.81 | |
| codes_typical (mV) | 6 at tt | 0.92 | | | |
| output_noise (uV, estimate from .noise) | 150 | 103.5 | 92.5 | 115.8 | aim 127: met, 115.8 at worst |
| supply rejection, vdd to the far end, worst of 1 kHz to 10 MHz (dB, psrr bench; printed, not a row) | | -27.2 at 1.26 MHz | -27.5 at 1.15 MHz | -26.9 at 1.32 MHz | aim -40: missed, -26.9 at worst |
| trim_step (mV) | 0.5 to 1.5 | 1.142 to 1.147 | 1.209 to 1.217 | 1.073 to 1.076 | aim 1.35: met, 1.288 at worst (ss_hot_bcs, schematic trim DAC) |
| trim_reach_down, trim_reach_up (mV) | 12 | 18.3, 17.2 | 19.4, 18.2 | 17.2, 16.1 | aim 13.2: met, 15.4 at worst (ff_hot_low, schematic trim DAC) |
| comparator_offset (mV, sigma of 30 samples) | 1 | 0.650 | 0.686 | 0.693 | |
| bias_startup (us, 1 us ramp; 1 ms ramp reads 0) | 3 | 1.74 | 2.24 | 1.48 | |
| model_codes (mV, model, all 32 codes at VH 1.5 V) | 6 | 1.04 | 1.03 | 0.77 | |
| model_monotonic (model) | 1 | 1 | 1 | 1 | |
| model_agreement (mV, model against the extracted blocks, code by code) | 1.5 | 0.008 | 0.016 | 0.005 | |
| model_noise (uV, model) | 150 | 106.6 | 95.3 | 119.1 | aim 127: met |
| logic_bench (failed cocotb tests, RTL) | 0 | 0 of 17 | | | |
| logic_reset (unknown outputs under reset, RTL) | 0 | 0 | | | |
| flow_setup_slow, flow_hold_slow (ns, 5% derate) | 0 | 78.94, 0.294 | | | |
| flow_setup_fast, flow_hold_fast (ns, 5% derate) | 0 | 79.57, 0.124 | | | |
| flow_routing (detailed-route violations) | 0 | 0 | | | |

The supply-rejection figures come from `signoff sim signoff/sabuf.toml psrr --corner CORNER` at commit 6e65b74 on the same netlists (the psrr bench has no row, so `signoff run` does not run it; doc/notes/psrr.md). The trim step and reach at the crossings come from one `make crossings` run at commit 194b575 (trim.md). The stretch rows are printed and gate nothing: static error is met (3.01 mV against 5 mV), and the 1 us settling is missed on the rise at ss_cold (1.03 us), where the 12 uA branch slews the 10 pF line at about 1.2 V/us.

The gain error is negative and alike in every sample, so it sets the floor of the static error: with the trim centred at mid-code the ends of the range sit about 1.35 mV on either side, and mismatch adds the rest. The model gives its parts (mV, model block runs at 27 C at each corner's process, the same run): Nc's output conductance -1.70 / -1.75 / -1.69, Pa -0.53 / -0.48 / -0.44, the trim sinks and balance source -0.12 / -0.14 / -0.10, Po -0.13 / -0.10 / -0.13, M1 and M3's drain-source voltages -0.23 / -0.20 / -0.28, the whole follower -2.72 / -2.67 / -2.65 at tt / ss_cold / ff_hot. doc/notes/gain_error.md gives the cause and the three attempts that did not reach the aim.

The offset drift after calibration: the model holds the trim at the code found at the corner and moves the temperature from -20 to 85 C; the mid-scale offset moves by 0.032, 0.031 and 0.140 mV (0.31, 0.29 and 1.33 uV/K) at tt, ss_cold and ff_hot, the model_drift row above. On transistors, `make drift` at commit 1cd01b0 (outside CI; doc/notes/drift.md) calibrated each of 10 mismatch samples at one end of -20 to 85 C and converted at the other with the code held: the worst static error read 2.34 and 2.49 mV at tt and 2.53 and 2.71 mV at ss_cold (at -20 and 85 C), the same as calibrated at the converting end, and the raw offset moved by -0.15 to +0.37 mV.

The model's noise budget, from its parts in the same run (uV rms, 1 kHz to 10 MHz):

| Part | tt | ss_cold | ff_hot |
|---|---|---|---|
| follower devices | 54.6 | 49.6 | 60.5 |
| bias lines through vbp and vbn | 90.9 | 80.9 | 102.0 |
| line resistor and switch | 10.3 | 9.2 | 11.4 |
| total | 106.6 | 95.3 | 119.1 |

Rows of the project's own, from the same run:

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| quiescent_low (uA) | 60 at tt | 56.2 | | |
| hold_coupling (model, vin's share of node a's move) | 0.2 | 0.156 | 0.140 | 0.175 |
| model_drift (mV from -20 to 85 C at a held trim code, model; uV/K in brackets) | 1.05 | 0.032 (0.31) | 0.031 (0.29) | 0.140 (1.33) |
| vin_kick (mV) | 70 | 15.1 | 12.7 | 17.6 |
| hold_node_shift (mV) | 0.5 | 0.21 | 0.21 | 0.23 |
| first_settle (us, first conversion after calibration, code 0, channel bench) | 2 | 0.44 | 0.69 | 0.56 |
| first_settle_31 (us, first conversion after calibration, codes 0 and 31, share bench, slower line) | 2 | 0.87 | 1.27 | 0.65 |
| dac_ratio | 0.496 to 0.504 | 0.4999 | 0.5000 | 0.4999 |
| powerup_overlap, powerup_switch, powerup_share (ns, 1 us and 1 ms ramps) | 0 | 0 | 0 | 0 |
| level_shift_delay (ns, both shifters) | 5 | 3.44 | 4.13 | 3.19 |
| level_shift_swing (V) | 3.25 | 3.30 | 3.30 | 3.60 |
| level_shift_idle (nA) | 200 | 74 | 95 | 82 |
| switch_ron (Ohm) | 500 | 213 | 229 | 166 |
| switch_leak (pA) | 1000 | 0.01 | 0.003 | 11.5 |
| share_ron (Ohm) | 2000 | 1081 | 1118 | 873 |
| share_leak (pA) | 1000 | 0.003 | 0.002 | 2.2 |
| share_settle (us, mode on, two channels) | 2 | 0.90 | 1.03 | 0.79 |
| share_function (mV, mode on, two channels) | 8 | 1.42 | 1.37 | 1.41 |
| share_overlap (ns, share and line switch together) | 0 | 0 | 0 | 0 |

The charge-sharing mode, from the share bench in the same run (two channels on one share bus, each with its own calibration and 3 kOhm and 10 pF line; the mode off for four conversions, then on for four). Settling is from the fifth p2 to within 6 mV, the step is what the follower still has to make when its line connects, and the charge is the vdd charge a channel draws in one conversion slot (46 cycles at 8 MHz):

| Figure, off / on | tt | ss_cold | ff_hot |
|---|---|---|---|
| opposite steps, settling (us) | 0.90 / 0.69 | 1.03 / 0.74 | 0.79 / 0.64 |
| opposite steps, step left (mV) | 580 / 290 | 581 / 290 | 580 / 290 |
| both rising, settling (us) | 0.90 / 0.90 | 1.03 / 1.03 | 0.79 / 0.79 |
| both rising, step left (mV) | 581 / 580 | 581 / 580 | 580 / 579 |
| vdd charge per conversion (nC) | 0.338 / 0.340 | 0.271 / 0.273 | 0.436 / 0.438 |

Sharing halves the step only where neighbours move in opposite directions, and saves no supply charge, since the class-A follower draws its current whether Po charges the line or M3 takes it. doc/datasheet.md (Charge-sharing mode) says when to use it.

Each drawn block alone, in its own configuration of kind analog (extracted layout, the clean-clone run at commit 6e65b74; doc/notes/layout.md). Every block is at most 80 um wide, so the channel fits one column of 80 um; the routes between the blocks are not drawn yet, and the channel keeps estimated wire loads on them.

| Configuration | Row on the block alone | Limit | tt | ss_cold | ff_hot | drc, lvs | Width by height (um) | Area (um2) | Wiring (fF) | Planted fault |
|---|---|---|---|---|---|---|---|---|---|---|
| signoff/core.toml, follower | tracking (mV), trim code 16 | 3 | 1.54 | 1.54 | 1.54 | clean, match | 76.46 by 109.71 | 8388 | 492 | well_tie_vdd, caught by lvs |
| signoff/dac.toml, DAC | ratio at code 16 into the follower's 20.5 fF | 0.496 to 0.504 | 0.5008 | 0.5008 | 0.5007 | clean, match | 77.00 by 193.20 | 14876 | 257 | c2_unit_on_c1, caught by the ratio row (0.5250 to 0.5252) |
| signoff/trim_dac.toml, trim DAC | spread, largest over smallest step | 1.2 | 1.0005 | 1.0005 | 1.0005 | clean, match | 65.61 by 80.73 | 5297 | 634 | trim_group_short, caught by the spread row |
| signoff/comparator.toml, comparator | wrong decisions at plus and minus 2 mV, vin 1.3, 1.6 and 1.9 V | 0 | 0 | 0 | 0 | clean, match | 75.89 by 137.71 | 10451 | 781 | none |
| signoff/bias.toml, bias | degeneration voltage over kT/q, set by the pair's 1 to 8 ratio | 2.35 to 2.55 | 2.425 | 2.449 | 2.419 | clean, match | 79.0 by 252.2 | 19924 | 1498 | bias_unit_missing (one of the eight pair_b units left out), caught by the degeneration row (2.259 to 2.288) |
| signoff/level_shift_single.toml, one-output level shifter | delay into a line switch's gate (ns) | 5 | 3.66 | 4.33 | 3.37 | clean, match | 44.23 by 91.13 | 4031 | 68 | none |
| signoff/level_shift.toml, two-output level shifter | delay into a line switch's gate (ns) | 5 | 3.94 | 4.63 | 3.64 | clean, match | 46.38 by 91.13 | 4227 | 109 | none |
| signoff/line_switch.toml, line switch | on-resistance, largest of 1.3, 1.6 and 1.9 V (Ohm) | 500 | 213 | 229 | 166 | clean, match | 13.22 by 14.47 | 191 | 18 | none |
| signoff/share_switch.toml, share switch with its shifter | on-resistance, largest of 1.3, 1.6 and 1.9 V (Ohm) | 2000 | 1081 | 1118 | 873 | clean, match | 60.91 by 91.13 | 5551 | 122 | none |

The comparator was resized for an offset sigma near 0.7 mV (doc/notes/comparator.md): its input pair is 80 by 1.5 um instead of 300 by 1.5 um, and comparator_offset reads 0.65 to 0.69 mV at the three corners in the sign-off. A pair of 56 um read 1.03 mV at ff_hot, over the 1 mV limit. Its area fell from 22,394 to 10,451 um2, short of the aim of 8,000 um2, and its script from 734 to 407 lines, short of the aim of about 370; the seven wiring channels take most of the area (doc/notes/layout_comparator.md).

![drawn blocks](doc/layout.png)

The planted faults of signoff/sabuf.toml are each caught in the same run: dac_c1_small (C1's plates drawn for 1.5 pF in layout/dac.tcl) fails model_codes at 50.5 to 51.2 mV, and search_sign (the search keeps the trial bit on the wrong comparator sign) fails logic_bench with 17 of 17 tests failed.

At the slowest conversion clock that the datasheet allows, 2 MHz, the line connects 1 us after the last transfer. `make slow-clock` and one run at the other corners (doc/notes/slow_clock.md, commit 194b575, outside CI) read a rise of 1.66, 1.79 and 1.55 us and a fall of 1.32, 1.33 and 1.32 us at tt, ss_cold and ff_hot, within 2 us.

doc/notes/layout.md describes the drawn blocks (with layout_dac.md, layout_trim_dac.md, layout_comparator.md, layout_bias.md and layout_switches.md), doc/notes/trim.md the trim DAC, doc/notes/bias_units.md the bias, doc/notes/hold_node.md the hold node, doc/notes/static_op.md the conversion benches' operating point, doc/notes/model.md the model, doc/notes/logic_bench.md the controller's benches, doc/notes/flow.md the flow, doc/notes/share_switch.md the share switch, doc/notes/share_bench.md the two-channel share bench, doc/notes/offset_drift.md and doc/notes/drift.md the offset drift after calibration, doc/notes/gain_error.md the gain error and doc/notes/psrr.md the supply rejection. doc/design_review.rst keeps the review's findings with their fixes and the runs that cover them.

## Run cost

Minutes of each bench's runs in `signoff run signoff/sabuf.toml`, one thread a run, summed from each run folder's deck to its log, in three clean-clone runs of `.ci/run` on this machine. At commit 81d66fa four blocks were drawn, the machine ran nothing else, the static bench took the truncation factor 25 and one of its 60 runs stopped early. At commit cca106d the static bench takes 15 (doc/notes/run_cost.md), and layout work ran beside it (load 10 to 11 on 8 cores), so its times include waiting. At commit 6e65b74, the sign-off of the tables above, every analog block is drawn and simulated extracted, and the machine ran nothing else. The model bench's figure includes its static sequence on transistors. The static bench's runs are 20 samples at each corner, the comparator's 30.

| Configuration and bench | 81d66fa | cca106d (shared machine) | 6e65b74 |
|---|---|---|---|
| sabuf static | 76.6 | 158.3 | 129.9 |
| sabuf comparator | 32.6 | 40.0 | 44.4 |
| sabuf share (two channels, the mode off and on) | 12.9 | 14.7 | 15.9 |
| sabuf model | 4.7 | 8.9 | 15.1 |
| sabuf channel | 5.5 | 7.6 | 6.2 |
| sabuf codes | 1.9 | 3.2 | 2.5 |
| sabuf startup, powerup (two ramps each) | 3.6 | 4.5 | 8.9 |
| sabuf noise, trim, level_shift, switch | 1.4 | 2.3 | 4.9 |

The whole `.ci/run` (build, tests, `signoff run` on every configuration, the fault runs and the flow included) took, by `time`, 182.8 CPU-minutes of user and system time at commit a165c88 (27 min 47 s on 8 cores, the machine to itself), 155.4 at 81d66fa (24 min 52 s), 182.0 at cca106d (37 min 17 s, with other work beside it) and 253.0 at 6e65b74 (40 min 23 s, ten configurations); the run at f5b04fb, whose layout scripts share two helpers and draw the same geometry, took 257.0 (41 min 35 s) and gave every figure of 6e65b74 to the last digit. **The aims of 100 CPU-minutes, and of 110 with every block drawn, are not met on this machine.** This machine runs the same decks about twice as slowly as the one that measured 96.6 CPU-minutes at commit a1a725b: the comparator bench, whose decks did not change from commit bb55845 to cca106d, took 32.6 CPU-minutes at 81d66fa and 41.5 at a165c88 against 18.6 at bb55845. Scaled by that ratio of 1.75, the decks changed up to cca106d (the line precharge and first-conversion read in the channel and share benches, the drift runs in the model bench) add about 2 CPU-minutes; the static bench's truncation factor of 15, which every static sample needs to finish, costs about a fifth of that bench; and drawing the bias, the 14 level shifters and the switches made every channel run slower, the static bench by about 40% (129.9 against about 92 expected at 15 with four blocks drawn). Divided over 2 cores, 253 CPU-minutes are 127 minutes, over CI's 120; but one comparator deck took 18 s of CPU with two runs at once against 22 to 27 s with eight, so on 2 cores the sum falls by about a quarter, to about 95 minutes of wall time, inside 120 with little margin. The next place to cut is the extracted level shifters in the conversion benches, whose 14 copies carry their wiring capacitors.

## Set-up and use

You need ngspice 45, Icarus Verilog, Magic, KLayout, Yosys, OpenROAD with OpenROAD-flow-scripts in FLOW_HOME, Python 3.11 and the IHP SG13G2 kit under PDK_ROOT. `make venv` installs numpy, scipy, matplotlib, pytest, cocotb and klayout into build/venv. The project also needs `signoff`, the sign-off command installed on the machine. Its last line is the verdict, and only SIGNOFF PASS is signed off.

| Command | What it does |
|---|---|
| `make layout` | draws every analog block (follower, DAC, trim DAC, comparator, bias, both level shifters, line and share switches) with Magic into build/layout/ and extracts them into build/extracted/ |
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
| vh, vl | input | 1.3 to 1.9 V | gamma references; drive each through at most 1 kOhm per channel, the source of every bench |
| clk | input | dvdd | 2 to 10 MHz, 2 MHz during calibration; the conversion slot is under Conversion timing |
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
| E24 | earliest edge that samples the next start at 2 MHz. The next start's E1 opens the line switch, so leave at least 2 us from E21 to it: at 8 MHz sample the next start at E36 or later, at 10 MHz at E40 or later. |

share stays low under reset, during the calibration and while the supplies ramp, and share and drive are never high together.

The line switch also closes with cal_done, after the calibration's last comparator decision, while the DAC still holds mid-scale, so the line charges toward mid-scale (about 1.2 V/us, the 12 uA of Po into 10 pF) until the first conversion's E1. A start right after cal_done is accepted, and the first conversion then begins from a partly charged line.

doc/notes/logic.md gives the full timing and the calibration sequence.
