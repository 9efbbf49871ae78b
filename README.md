# sabuf

sabuf is one column channel of a small-panel LCD source driver on IHP SG13G2. A serial 5-bit code, LSB first, is converted by a two-capacitor charge-redistribution DAC between the gamma references VL and VH. A two-stage replica-diode PMOS source follower copies the DAC level onto the data line (3 kOhm and 10 pF) with no op-amp. At power-up a 5-bit current trim, searched by a clocked comparator and a SystemVerilog controller, cancels the follower's residual offset.

```
 din,start,clk,rst_n (dvdd)         VH  VL
        |                            |   |
   [sabuf_ctrl.sv] --Q,QN--> [level_shift] --> [dac] --vin--+--> [follower] --fo--[line_switch]--out-- line
        ^      +--trim, half--> [level_shift] --> [trim_dac] -----+
        |      +--cmp_en, cmp_clk--> [level_shift] --> [comparator] <-- vin, fo
        +------------------------------- cmp_out (dvdd)
                            [bias] --filtered vbp, vbn--> every source and sink
```

## Results

The follower, DAC, trim DAC and comparator are drawn (layout/) and every bench simulates them extracted, mismatch runs included. The bias block, the level shifters, the line switch and the controller are simulated from their schematics, and signoff therefore prints the channel rows as "on the schematic". Every figure below comes from the sign-off in `.ci/run` on a clean clone at commit 01cf638, with the row's mismatch samples where it has them. The model rows come from the error and noise model (model/), whose parameters come from block runs at the same corner on the same netlists, the extracted blocks included. The logic rows come from the controller's RTL in Icarus, and the flow rows from the controller routed by the kit's stock OpenROAD flow. signoff/pending lists the rows that are not met; it is empty. doc/datasheet.md gives the same figures as a datasheet, with plots and a comparison with the first follower.

The margin column holds two aims of the project that are not rows: output noise at most 127 uV at every corner, and trim step and reach each at least 10% inside their limits (at most 1.35 mV, at least 13.2 mV) at every corner and at the four crossings of `make crossings` (doc/crossings.md).

| Row | Limit | tt | ss_cold | ff_hot | Margin |
|---|---|---|---|---|---|
| function_typical, function_corners (mV) | 8 | 1.85 | 1.32 | 1.30 | |
| settle_rise (us) | 2 | 0.91 | 1.04 | 0.80 | |
| settle_fall (us) | 2 | 0.58 | 0.59 | 0.57 | |
| quiescent_current (uA; the row is at tt, the other corners are printed) | 260 at tt | 55.5 | 44.0 | 71.9 | |
| static_error (mV, worst of 20 samples) | 8 | 2.68 | 2.35 | 2.68 | |
| calibration_time (us) | 20 | 16.25 | 16.25 | 16.25 | |
| calibration_offset (mV, mean minus and plus 3 sigma) | 5 | -1.78, 1.84 | -1.57, 1.74 | -1.92, 1.65 | |
| calibration_offset_raw (mV, mean minus and plus 3 sigma, reported) | | -5.87, 4.07 | -6.48, 3.48 | -4.53, 5.30 | |
| codes_typical (mV) | 6 at tt | 0.79 | | | |
| output_noise (uV, estimate from .noise) | 150 | 97.0 | 86.7 | 108.6 | aim 127: met, 108.6 at worst |
| trim_step (mV) | 0.5 to 1.5 | 1.152 to 1.157 | 1.221 to 1.229 | 1.082 to 1.085 | aim 1.35: met, 1.288 at worst (ss_hot_bcs, schematic trim DAC) |
| trim_reach_down, trim_reach_up (mV) | 12 | 18.5, 17.3 | 19.6, 18.4 | 17.3, 16.3 | aim 13.2: met, 15.4 at worst (ff_hot_low, schematic trim DAC) |
| comparator_offset (mV, sigma of 30 samples) | 1 | 0.358 | 0.335 | 0.372 | |
| bias_startup (us, 1 us ramp; 1 ms ramp reads 0) | 3 | 1.72 | 2.22 | 1.30 | |
| model_codes (mV, model, all 32 codes at VH 1.5 V) | 6 | 0.75 | 0.82 | 1.29 | |
| model_monotonic (model) | 1 | 1 | 1 | 1 | |
| model_agreement (mV, model against the extracted blocks, code by code) | 1.5 | 0.042 | 0.092 | 0.017 | |
| model_noise (uV, model) | 150 | 99.4 | 88.9 | 111.2 | aim 127: met |
| logic_bench (failed cocotb tests, RTL) | 0 | 0 of 11 | | | |
| logic_reset (unknown outputs under reset, RTL) | 0 | 0 | | | |
| flow_setup_slow, flow_hold_slow (ns, 5% derate) | 0 | 78.96, 0.297 | | | |
| flow_setup_fast, flow_hold_fast (ns, 5% derate) | 0 | 79.56, 0.125 | | | |
| flow_routing (detailed-route violations) | 0 | 0 | | | |

The trim step and reach at the crossings come from one `make crossings` run at commit 194b575 (trim.md). The stretch rows are printed and gate nothing: static error is met (2.68 mV against 5 mV), and the 1 us settling is missed on the rise at ss_cold (1.04 us), where the 12 uA branch slews the 10 pF line at about 1.2 V/us.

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
| vin_kick (mV) | 70 | 28.8 | 23.9 | 33.9 |
| hold_node_shift (mV) | 0.5 | 0.24 | 0.24 | 0.27 |
| dac_ratio | 0.496 to 0.504 | 0.5001 | 0.5001 | 0.5000 |
| powerup_overlap, powerup_switch (ns, 1 us and 1 ms ramps) | 0 | 0 | 0 | 0 |
| level_shift_delay (ns) | 5 | 2.80 | 4.02 | 2.51 |
| level_shift_swing (V) | 3.25 | 3.30 | 3.30 | 3.60 |
| level_shift_idle (nA) | 200 | 74 | 95 | 82 |
| switch_ron (Ohm) | 500 | 213 | 229 | 166 |
| switch_leak (pA) | 1000 | 0.03 | 0.003 | 25.9 |

Each drawn block alone, in its own configuration of kind analog (extracted layout, same run; doc/notes/layout.md):

| Configuration | Row on the block alone | Limit | tt | ss_cold | ff_hot | drc, lvs | Area (um2) | Wiring (fF) | Planted fault |
|---|---|---|---|---|---|---|---|---|---|
| signoff/core.toml, follower | tracking (mV), trim code 16 | 3 | 1.49 | 1.49 | 1.48 | clean, 8 devices match | 5713 | 467 | well_tie_vdd, caught by lvs |
| signoff/dac.toml, DAC | ratio at code 16 into the follower's 20.5 fF | 0.496 to 0.504 | 0.5005 | 0.5005 | 0.5005 | clean, match | 13970 | 238 | c2_unit_on_c1, caught by the ratio row |
| signoff/trim_dac.toml, trim DAC | spread, largest over smallest step | 1.2 | 1.0005 | 1.0005 | 1.0005 | clean, match | 6562 | 892 | trim_group_short, caught by the spread row |
| signoff/comparator.toml, comparator | wrong decisions at plus and minus 2 mV, vin 1.3, 1.6 and 1.9 V | 0 | 0 | 0 | 0 | clean, match | 22394 | 1512 | none |

![drawn blocks](doc/layout.png)

The planted faults of signoff/sabuf.toml are each caught in the same run: dac_c1_small (C1's plates drawn for 1.5 pF in layout/dac.tcl) fails model_codes at 51.0 to 51.4 mV, and search_sign (the search keeps the trial bit on the wrong comparator sign) fails logic_bench with 11 of 11 tests failed.

At the slowest conversion clock that the datasheet allows, 2 MHz, the line connects 1 us after the last transfer. `make slow-clock` and one run at the other corners (doc/notes/slow_clock.md, commit 194b575, outside CI) read a rise of 1.66, 1.79 and 1.55 us and a fall of 1.32, 1.33 and 1.32 us at tt, ss_cold and ff_hot, within 2 us.

doc/notes/layout.md describes the drawn blocks (with layout_dac.md, layout_trim_dac.md and layout_comparator.md), doc/notes/trim.md the trim DAC, doc/notes/bias_units.md the bias, doc/notes/hold_node.md the hold node, doc/notes/static_op.md the conversion benches' operating point, doc/notes/model.md the model, doc/notes/logic_bench.md the controller's benches and doc/notes/flow.md the flow. doc/design_review.rst keeps the review's findings with their fixes and the runs that cover them.

## Run cost

Seconds of each bench's runs in the sign-off at commit 01cf638, one thread a run, from each run folder's deck to its log. The model bench runs its static sequence beside its block runs, so its figure is the CPU time of its simulations as the bench prints it. The static bench's runs are 20 samples at each corner, the comparator's 30. The channel benches simulate the drawn blocks extracted, the follower, trim DAC and comparator with their parallel fingers merged (doc/notes/run_cost.md).

| Configuration and bench | tt | ss_cold | ff_hot | Sum (CPU-minutes) |
|---|---|---|---|---|
| sabuf static | 1197 s | 1267 s | 1335 s | 63.3 |
| sabuf comparator | 451 s | 436 s | 418 s | 21.8 |
| sabuf model | 99 s | 116 s | 96 s | 5.2 |
| sabuf channel | 62 s | 66 s | 63 s | 3.2 |
| sabuf codes | 97 s | | | 1.6 |
| sabuf startup, powerup (two ramps each) | 34 s | 40 s | 31 s | 1.7 |
| sabuf noise, trim, level_shift, switch | 14 s | 25 s | 12 s | 0.9 |
| sabuf flow (one run, no corners) | 77 s | | | 1.3 |
| sabuf logic, reset (no corners) | 1 s | | | 0.02 |
| sabuf fault dac_c1_small (the model bench at each corner) | 92 s | 108 s | 90 s | 4.8 |
| sabuf fault search_sign | 1 s | | | 0.02 |
| dac, trim_dac, comparator, core: their benches (dac_ratio, trim_spread, comparator_decision, tracking) | 15 s | 16 s | 15 s | 0.8 |
| total of the benches above | | | | 104.6 |

The four analog configurations' drc, lvs, pex and faults take well under a minute each. `make layout` (Magic, extraction, finger merge for four blocks) takes about 20 s. The whole .ci/run on a clean clone (build, tests and `signoff run` on all five configurations, ending SIGNOFF PASS for each) took 15 min 44 s on 8 cores and 105.9 CPU-minutes of user and system time at commit 01cf638, so about 53 minutes on 2 cores of this machine. That is over the aim of 100 CPU-minutes for the sign-off with the drawn blocks, by about 6%: the run at 104b945, before they were drawn, took 100.5. Simulating the trim DAC and the comparator extracted costs a static run about 8% (doc/notes/run_cost.md); the two changes made for it (the conversion clock taking over 2 us sooner, about 5% of a static run, and the trim resistor in 10 segments instead of 50, about 6% of a channel run) brought the static bench back to 63.3 CPU-minutes against 62.9, and the rest of the growth is the comparator's runs (21.8 against 20.4), the model bench and its fault (10.0 against 8.8) and the new configurations. The static bench's 60 runs and the comparator's 90, whose sample counts are locked, are four fifths of the sum.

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
| `make datasheet` | redraws the datasheet's plots (doc/transfer.png, settling.png, startup.png) from the run folders of the last sign-off in build/signoff/sabuf |
| `make check` | runs the tests (controller testbench, measurement scripts) and `signoff run` on each configuration in signoff/ |
| `make crossings` | runs each block's shortest bench and the channel once at four crossings of the specification's ranges (outside CI, doc/crossings.md) |
| `make slow-clock` | runs the channel once at tt with a 2 MHz conversion clock, the slowest the datasheet allows (outside CI, doc/notes/slow_clock.md) |

## Conversion timing

din is sampled on rising clk edges counted from the edge E0 that samples start. Drive din from the falling edge before each capture edge.

| Edge | Event |
|---|---|
| E0 | start sampled |
| E3, E7, E11, E15, E19 | din captured as bit 0 to bit 4 (LSB first) |
| E21 | fifth p2, settling is timed from here; it stays on until the next start |
| E23 | drive rises, the line follows the new level |
| E24 | earliest edge that samples the next start |

doc/notes/logic.md gives the full timing and the calibration sequence.
