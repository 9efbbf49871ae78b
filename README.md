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

The follower core is drawn (layout/follower.tcl) and every bench simulates it extracted; every other block is still simulated from its schematic, so signoff prints these rows as "on the schematic". Every figure below comes from the sign-off in `.ci/run` on a clean clone at commit 6a58f45, with the row's mismatch samples where it has them. The model rows come from the error and noise model (model/), whose parameters come from block runs at the same corner on the same netlists, the extracted follower included. The logic rows come from the controller's RTL in Icarus, and the flow rows from the controller routed by the kit's stock OpenROAD flow. Rows that are not met stand in signoff/pending. doc/datasheet.md gives the same figures as a datasheet, with plots.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| function_typical, function_corners (mV) | 8 | 0.44 | 0.72 | 0.65 |
| settle_rise (us) | 2 | 0.55 | 0.57 | 0.53 |
| settle_fall (us) | 2 | 0.51 | 0.51 | 0.51 |
| quiescent_current (uA) | 260 at tt | 199.7 | | |
| static_error (mV, worst of 20 samples) | 8 | 2.47 | 2.40 | 2.96 |
| calibration_time (us) | 20 | 16.25 | 16.25 | 16.25 |
| calibration_offset (mV, mean minus and plus 3 sigma) | 5 | -1.65, 2.26 | -1.62, 2.06 | -1.91, 2.28 |
| calibration_offset_raw (mV, mean minus and plus 3 sigma, reported) | | -3.26, 2.34 | -3.03, 2.39 | -3.27, 2.51 |
| codes_typical (mV) | 6 at tt | 0.98 | | |
| output_noise (uV, estimate from .noise) | 150 | 101.4 | 87.1 | 119.7 |
| trim_step (mV) | 0.5 to 1.5 | 1.106 to 1.114 | 0.903 to 0.909 | 1.386 to 1.396 |
| trim_reach_down, trim_reach_up (mV) | 12 | 17.7, 16.6 | 14.5, 13.6 | 22.2, 20.9 |
| comparator_offset (mV, sigma of 30 samples) | 1 | 0.460 | 0.422 | 0.471 |
| bias_startup (us, 1 us ramp; 1 ms ramp reads 0) | 3 | 1.25 | 1.66 | 0.91 |
| model_codes (mV, model, all 32 codes at VH 1.5 V) | 6 | 1.05 | 0.53 | 1.13 |
| model_monotonic (model) | 1 | 1 | 1 | 1 |
| model_agreement (mV, model against the extracted follower, code by code) | 1.5 | 0.044 | 0.064 | 0.028 |
| model_noise (uV, model) | 150 | 103.4 | 88.9 | 121.9 |
| logic_bench (failed cocotb tests, RTL) | 0 | 0 of 11 | | |
| logic_reset (unknown outputs under reset, RTL) | 0 | 0 | | |
| flow_setup_slow, flow_hold_slow (ns, 5% derate) | 0 | 78.96, 0.297 | | |
| flow_setup_fast, flow_hold_fast (ns, 5% derate) | 0 | 79.56, 0.125 | | |
| flow_routing (detailed-route violations) | 0 | 0 | | |

Rows of the project's own, from the same run:

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| dac_ratio | 0.496 to 0.504 | 0.5001 | 0.5011 | 0.4990 |
| hold_node_shift (mV), missed | 0.5 | 2.17 | 1.82 | 2.57 |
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
| lvs against circuits/follower.spice | match | 7 devices, 7 ports | | |
| tracking (mV), trim code 16 | 3 | 1.10 | 1.09 | 1.08 |
| area (um2) | | 31366 (326.4 by 96.1 um) | | |
| planted fault well_tie_vdd | caught | caught by lvs | | |

![follower layout](doc/follower_layout.png)

The planted faults of signoff/sabuf.toml are each caught in the same run: dac_c1_small (C1 drawn at 1.5 pF) fails model_codes at 41.2 to 42.6 mV, trim_group_short fails trim_step, and search_sign (the search keeps the trial bit on the wrong comparator sign) fails logic_bench.

hold_node_shift is missed after three recorded attempts (doc/notes/hold_node.md), and is the only open row. doc/notes/layout.md describes the drawn core, doc/notes/model.md the model, doc/notes/logic_bench.md the controller's benches and doc/notes/flow.md the flow.

## Run cost

Seconds of each bench's runs in the same sign-off, one thread a run, from each run folder's deck to its log. The model bench runs its static sequence beside its block runs, so its figure is the CPU time of its simulations as the bench prints it. The static bench's runs are 20 samples at each corner, the comparator's 30. The channel benches simulate the extracted follower with its parallel fingers merged (doc/notes/run_cost.md).

| Configuration and bench | tt | ss_cold | ff_hot | Sum (CPU-minutes) |
|---|---|---|---|---|
| sabuf static | 1425 s | 1630 s | 1461 s | 75.3 |
| sabuf comparator | 499 s | 500 s | 518 s | 25.3 |
| sabuf model | 108 s | 119 s | 105 s | 5.5 |
| sabuf channel | 74 s | 77 s | 83 s | 3.9 |
| sabuf codes | 89 s | | | 1.5 |
| sabuf startup, powerup (two ramps each) | 46 s | 50 s | 41 s | 2.3 |
| sabuf noise, trim, level_shift, switch | 15 s | 25 s | 16 s | 0.9 |
| sabuf flow (one run, no corners) | 100 s | | | 1.7 |
| sabuf logic, reset (no corners) | 1 s | | | 0.02 |
| sabuf fault dac_c1_small (the model bench at each corner) | 96 s | 103 s | 120 s | 5.3 |
| sabuf fault trim_group_short | 5 s | 8 s | 5 s | 0.3 |
| sabuf fault search_sign | 1 s | | | 0.02 |
| core, the whole `signoff run signoff/core.toml` with drc, lvs, pex, tracking and its fault (21.8 s of CPU, timed in a run of its own at commit 381386d) | | | | 0.4 |
| total | | | | 122.4 |

`make layout` (Magic, extraction, finger merge) takes about 2 s. The whole .ci/run on a clean clone (build, tests and `signoff run` on both configurations, ending SIGNOFF PASS for core and SIGNOFF OPEN for sabuf with only hold_node_shift open) took 19 min 3 s on 8 cores and 122.6 CPU-minutes of user and system time at commit 6a58f45, so about 61 minutes on 2 cores, within CI's 120 minutes but over the 30 minutes aimed at. The static bench's runs are unchanged since commit 381386d, where they took 1099 to 1228 s a corner and the whole CI 84 CPU-minutes; here they took about 30% longer. This run had more jobs on the machine at once (the model bench runs two simulations, and the flow runs beside them), which is the likely cause; it was not measured. With Magic's netlist of one device a finger it had taken 119 CPU-minutes at commit 2490bc2.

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
