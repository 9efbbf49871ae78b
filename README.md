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

The follower runs its branches at 12 uA and its core is drawn (layout/follower.tcl); every bench simulates it extracted. Every other block is still simulated from its schematic, so signoff prints the channel rows as "on the schematic". Every figure below comes from the sign-off in `.ci/run` on a clean clone at commit 104b945, with the row's mismatch samples where it has them. The model rows come from the error and noise model (model/), whose parameters come from block runs at the same corner on the same netlists, the extracted follower included. The logic rows come from the controller's RTL in Icarus, and the flow rows from the controller routed by the kit's stock OpenROAD flow. signoff/pending lists the rows that are not met; it is empty. doc/datasheet.md gives the same figures as a datasheet, with plots and a comparison with the first follower.

The margin column holds two aims of the project that are not rows: output noise at most 127 uV at every corner, and trim step and reach each at least 10% inside their limits (at most 1.35 mV, at least 13.2 mV) at every corner and at the four crossings of `make crossings` (doc/crossings.md).

| Row | Limit | tt | ss_cold | ff_hot | Margin |
|---|---|---|---|---|---|
| function_typical, function_corners (mV) | 8 | 1.58 | 1.34 | 1.46 | |
| settle_rise (us) | 2 | 0.91 | 1.04 | 0.80 | |
| settle_fall (us) | 2 | 0.58 | 0.59 | 0.57 | |
| quiescent_current (uA; the row is at tt, the other corners are printed) | 260 at tt | 55.4 | 44.0 | 71.9 | |
| static_error (mV, worst of 20 samples) | 8 | 2.24 | 2.37 | 2.15 | |
| calibration_time (us) | 20 | 16.25 | 16.25 | 16.25 | |
| calibration_offset (mV, mean minus and plus 3 sigma) | 5 | -1.09, 1.25 | -1.57, 1.52 | -1.26, 1.18 | |
| calibration_offset_raw (mV, mean minus and plus 3 sigma, reported) | | -6.80, 4.74 | -7.34, 4.11 | -5.55, 6.04 | |
| codes_typical (mV) | 6 at tt | 0.73 | | | |
| output_noise (uV, estimate from .noise) | 150 | 97.9 | 87.5 | 109.7 | aim 127: met, 109.7 at worst |
| trim_step (mV) | 0.5 to 1.5 | 1.152 to 1.157 | 1.220 to 1.229 | 1.082 to 1.085 | aim 1.35: met, 1.288 at worst (ss_hot_bcs) |
| trim_reach_down, trim_reach_up (mV) | 12 | 18.5, 17.3 | 19.6, 18.4 | 17.3, 16.2 | aim 13.2: met, 15.4 at worst (ff_hot_low) |
| comparator_offset (mV, sigma of 30 samples) | 1 | 0.490 | 0.445 | 0.492 | |
| bias_startup (us, 1 us ramp; 1 ms ramp reads 0) | 3 | 1.59 | 2.10 | 1.19 | |
| model_codes (mV, model, all 32 codes at VH 1.5 V) | 6 | 0.71 | 0.74 | 1.23 | |
| model_monotonic (model) | 1 | 1 | 1 | 1 | |
| model_agreement (mV, model against the extracted follower, code by code) | 1.5 | 0.041 | 0.090 | 0.017 | |
| model_noise (uV, model) | 150 | 100.3 | 89.7 | 112.3 | aim 127: met |
| logic_bench (failed cocotb tests, RTL) | 0 | 0 of 11 | | | |
| logic_reset (unknown outputs under reset, RTL) | 0 | 0 | | | |
| flow_setup_slow, flow_hold_slow (ns, 5% derate) | 0 | 78.96, 0.297 | | | |
| flow_setup_fast, flow_hold_fast (ns, 5% derate) | 0 | 79.56, 0.125 | | | |
| flow_routing (detailed-route violations) | 0 | 0 | | | |

The trim step and reach at the crossings come from one `make crossings` run at commit 194b575 (trim.md). The stretch rows are printed and gate nothing: static error is met (2.37 mV against 5 mV), and the 1 us settling is missed on the rise at ss_cold (1.04 us), where the 12 uA branch slews the 10 pF line at about 1.2 V/us.

The model's noise budget, from its parts in the same run (uV rms, 1 kHz to 10 MHz):

| Part | tt | ss_cold | ff_hot |
|---|---|---|---|
| follower devices | 54.8 | 49.7 | 60.8 |
| bias lines through vbp and vbn | 83.4 | 74.1 | 93.7 |
| line resistor and switch | 10.2 | 9.2 | 11.4 |
| total | 100.3 | 89.7 | 112.3 |

Rows of the project's own, from the same run:

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| quiescent_low (uA) | 60 at tt | 55.4 | | |
| hold_coupling (model, vin's share of node a's move) | 0.2 | 0.159 | 0.143 | 0.180 |
| vin_kick (mV) | 70 | 31.7 | 26.3 | 37.7 |
| hold_node_shift (mV) | 0.5 | 0.19 | 0.18 | 0.20 |
| dac_ratio | 0.496 to 0.504 | 0.5001 | 0.5002 | 0.4999 |
| powerup_overlap, powerup_switch (ns, 1 us and 1 ms ramps) | 0 | 0 | 0 | 0 |
| level_shift_delay (ns) | 5 | 2.80 | 4.02 | 2.51 |
| level_shift_swing (V) | 3.25 | 3.30 | 3.30 | 3.60 |
| level_shift_idle (nA) | 200 | 74 | 95 | 82 |
| switch_ron (Ohm) | 500 | 213 | 229 | 166 |
| switch_leak (pA) | 1000 | 0.03 | 0.003 | 25.9 |

The follower core alone (signoff/core.toml, the extracted layout, same run):

| Check or row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| drc, kit KLayout deck | no violation | none | | |
| lvs against circuits/follower.spice | match | 8 devices, 7 ports | | |
| tracking (mV), trim code 16 | 3 | 1.45 | 1.44 | 1.44 |
| area (um2) | | 5713 (150.1 by 38.06 um) | | |
| planted fault well_tie_vdd | caught | caught by lvs | | |

![follower layout](doc/follower_layout.png)

The planted faults of signoff/sabuf.toml are each caught in the same run: dac_c1_small (C1 drawn at 1.5 pF) fails model_codes at 52.8 to 53.5 mV, trim_group_short fails trim_step with a step of -0.0004 to +0.0003 mV from code 15 to 16, and search_sign (the search keeps the trial bit on the wrong comparator sign) fails logic_bench with 11 of 11 tests failed.

At the slowest conversion clock that the datasheet allows, 2 MHz, the line connects 1 us after the last transfer. `make slow-clock` and one run at the other corners (doc/notes/slow_clock.md, commit 194b575, outside CI) read a rise of 1.66, 1.79 and 1.55 us and a fall of 1.32, 1.33 and 1.32 us at tt, ss_cold and ff_hot, within 2 us.

doc/notes/layout.md describes the drawn core, doc/notes/trim.md the trim DAC, doc/notes/bias_units.md the bias, doc/notes/hold_node.md the hold node, doc/notes/static_op.md the conversion benches' operating point, doc/notes/model.md the model, doc/notes/logic_bench.md the controller's benches and doc/notes/flow.md the flow. doc/design_review.rst keeps the review's findings with their fixes and the runs that cover them.

## Run cost

Seconds of each bench's runs in the same sign-off, one thread a run, from each run folder's deck to its log. The model bench runs its static sequence beside its block runs, so its figure is the CPU time of its simulations as the bench prints it. The static bench's runs are 20 samples at each corner, the comparator's 30. The channel benches simulate the extracted follower with its parallel fingers merged (doc/notes/run_cost.md).

| Configuration and bench | tt | ss_cold | ff_hot | Sum (CPU-minutes) |
|---|---|---|---|---|
| sabuf static | 1319 s | 1202 s | 1252 s | 62.9 |
| sabuf comparator | 431 s | 404 s | 391 s | 20.4 |
| sabuf model | 88 s | 100 s | 91 s | 4.7 |
| sabuf channel | 59 s | 60 s | 58 s | 3.0 |
| sabuf codes | 81 s | | | 1.4 |
| sabuf startup, powerup (two ramps each) | 32 s | 34 s | 28 s | 1.6 |
| sabuf noise, trim, level_shift, switch | 14 s | 19 s | 14 s | 0.8 |
| sabuf flow (one run, no corners) | 73 s | | | 1.2 |
| sabuf logic, reset (no corners) | 1 s | | | 0.02 |
| sabuf fault dac_c1_small (the model bench at each corner) | 79 s | 89 s | 81 s | 4.1 |
| sabuf fault trim_group_short | 6 s | 7 s | 5 s | 0.3 |
| sabuf fault search_sign | 1 s | | | 0.02 |
| core, the whole `signoff run signoff/core.toml` with drc, lvs, pex, tracking and its fault (about 13 s of checks) | | | | 0.3 |
| total | | | | 100.7 |

`make layout` (Magic, extraction, finger merge) takes about 2 s. The whole .ci/run on a clean clone (build, tests and `signoff run` on both configurations, ending SIGNOFF PASS for both) took 15 min 12 s on 8 cores and 100.5 CPU-minutes of user and system time at commit 104b945, so about 50 minutes on 2 cores of this machine. The build and tests alone, timed in a clone of their own, took 0.5 CPU-minutes, so the two sign-offs took about 100 CPU-minutes, at the aim of 100 for the low-current follower and not inside it. The same machine's run-to-run spread is larger than that margin: the clean-clone run before it (commit 1db71e0, one static sample stopped) added up to 113 CPU-minutes, and another machine ran a static run at half this one's speed (doc/design_review.rst, R15). The static bench's 60 runs and the comparator's 90, whose sample counts are locked, are four fifths of the sum; doc/notes/run_cost.md records what was tried to cut them.

## Set-up and use

You need ngspice 45, Icarus Verilog, Magic, KLayout, Yosys, OpenROAD with OpenROAD-flow-scripts in FLOW_HOME, Python 3.11 and the IHP SG13G2 kit under PDK_ROOT. `make venv` installs numpy, scipy, matplotlib, pytest, cocotb and klayout into build/venv. The project also needs `signoff`, the sign-off command installed on the machine. Its last line is the verdict, and only SIGNOFF PASS is signed off.

| Command | What it does |
|---|---|
| `make layout` | draws the follower core with Magic into build/layout/follower.gds and extracts it into build/extracted/ |
| `make plots` | redraws doc/follower_layout.png from the layout and prints the core's area |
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
