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

The follower core is drawn (layout/follower.tcl) and every bench simulates it extracted; every other block is still simulated from its schematic, so signoff prints these rows as "on the schematic". Every figure below comes from the sign-off in `.ci/run` on a clean clone at commit 381386d, with the row's mismatch samples where it has them. Rows that are not met or not built stand in signoff/pending.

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

hold_node_shift is missed after three recorded attempts (doc/notes/hold_node.md). The model, the logic benches, the flow and two of the four planted faults are not built yet. doc/notes/layout.md describes the drawn core.

## Run cost

Seconds of each bench's runs in the same sign-off (from each run folder's deck to its log, one thread a run). The static bench's runs are 20 samples at each corner, the comparator's 30. The channel benches simulate the extracted follower with its parallel fingers merged (doc/notes/run_cost.md).

| Configuration and bench | tt | ss_cold | ff_hot | Sum (CPU-minutes) |
|---|---|---|---|---|
| sabuf static | 1099 s | 1220 s | 1228 s | 59.1 |
| sabuf comparator | 369 s | 372 s | 384 s | 18.8 |
| sabuf channel | 52 s | 53 s | 51 s | 2.6 |
| sabuf codes | 63 s | | | 1.1 |
| sabuf startup, powerup (two ramps each) | 27 s | 31 s | 26 s | 1.4 |
| sabuf noise, trim, level_shift, switch | 10 s | 13 s | 10 s | 0.6 |
| sabuf fault trim_group_short | | | | 0.2 |
| core, the whole `signoff run signoff/core.toml` with drc, lvs, pex, tracking and its fault (21.8 s of CPU, timed in a run of its own) | | | | 0.4 |
| total | | | | 84.2 |

`make layout` (Magic, extraction, finger merge) takes about 2 s. The whole .ci/run on a clean clone (build, tests and `signoff run` on both configurations, ending SIGNOFF PASS for core and SIGNOFF OPEN for sabuf with only the rows of signoff/pending open) took 11 min 16 s on 8 cores and 84 CPU-minutes of user time at commit 381386d, so about 42 minutes on 2 cores. With Magic's netlist of one device a finger it had taken 119 CPU-minutes at commit 2490bc2.

## Set-up and use

You need ngspice 45, Icarus Verilog, Magic, KLayout, Python 3.11 and the IHP SG13G2 kit under PDK_ROOT. The project also needs `signoff`, the sign-off command installed on the machine. Its last line is the verdict, and only SIGNOFF PASS is signed off.

| Command | What it does |
|---|---|
| `make layout` | draws the follower core with Magic into build/layout/follower.gds and extracts it into build/extracted/ |
| `make plots` | redraws doc/follower_layout.png from the layout and prints the core's area |
| `make demo` | builds the controller and runs the whole channel at tt, printing each conversion |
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
