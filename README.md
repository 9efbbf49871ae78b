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

Every figure below comes from the schematic (no block is drawn yet), one `signoff sim signoff/sabuf.toml BENCH --corner CORNER` run of each bench at each corner, with the row's mismatch samples where it has them. Rows that are not met or not built stand in signoff/pending.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| function_typical, function_corners (mV) | 8 | 0.47 | 0.61 | 1.48 |
| settle_rise (us) | 2 | 0.54 | 0.56 | 0.53 |
| settle_fall (us) | 2 | 0.50 | 0.51 | 0.50 |
| quiescent_current (uA) | 260 at tt | 199.7 | 155.9 | 261.3 (not judged) |
| static_error (mV, worst of 20 samples) | 8 | 2.35 | 2.14 | 2.33 |
| calibration_time (us) | 20 | 16.25 | 16.25 | 16.25 |
| calibration_offset (mV, 3 sigma) | 5 | 1.93 | 1.68 | 2.23 |
| calibration_offset_raw (mV, 3 sigma, reported) | | -3.07 | -2.88 | -3.03 |
| codes_typical (mV) | 6 at tt | 1.16 | | |
| output_noise (uV, estimate from .noise) | 150 | 100.2 | 86.2 | 118.1 |
| trim_step (mV) | 0.5 to 1.5 | 1.107 to 1.114 | 0.903 to 0.909 | 1.387 to 1.397 |
| trim_reach_down, trim_reach_up (mV) | 12 | 17.8, 16.7 | 14.5, 13.6 | 22.2, 20.9 |
| comparator_offset (mV, sigma of 30 samples) | 1 | 0.460 | 0.422 | 0.471 |
| bias_startup (us, 1 us ramp; 1 ms ramp reads 0) | 3 | 1.25 | 1.66 | 0.91 |

Rows of the project's own:

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| dac_ratio | 0.496 to 0.504 | 0.4994 | 0.5009 | 0.4976 |
| hold_node_shift (mV), missed | 0.5 | 2.55 | 2.15 | 3.05 |
| powerup_overlap, powerup_switch (ns, 1 us and 1 ms ramps) | 0 | 0 | 0 | 0 |
| level_shift_delay (ns) | 5 | 2.80 | 4.02 | 2.51 |
| level_shift_swing (V) | 3.25 | 3.30 | 3.30 | 3.60 |
| level_shift_idle (nA) | 200 | 74 | 95 | 82 |
| switch_ron (Ohm) | 500 | 213 | 229 | 166 |
| switch_leak (pA) | 1000 | 0.03 | 0.003 | 25.9 |

hold_node_shift is missed after three recorded attempts (doc/notes/hold_node.md). The model, the logic benches, the flow, the drawn follower and three of the four planted faults are not built yet.

## Run cost

CPU time of the same runs (user time of `signoff sim`, one thread a run, signoff's own work included). The static bench's runs are 20 samples at each corner, the comparator's 30.

| Bench | tt | ss_cold | ff_hot | Sum (CPU-minutes) |
|---|---|---|---|---|
| static | 1174 s | 1140 s | 1115 s | 57.1 |
| comparator | 430 s | 406 s | 434 s | 21.2 |
| channel | 53 s | 57 s | 54 s | 2.7 |
| codes | 66 s | | | 1.1 |
| startup, powerup (two ramps each) | 31 s | 35 s | 30 s | 1.6 |
| noise, trim, level_shift, switch | 13 s | 16 s | 14 s | 0.7 |
| total | | | | 84.5 |

A whole sign-off is then about 85 CPU-minutes, about 43 minutes on 2 cores, against 783 CPU-minutes before the cost was cut. The whole .ci/run on a clean clone (build, tests and `signoff run`, ending SIGNOFF OPEN with only the rows of signoff/pending open) took 11 min 40 s on 8 cores and 89 CPU-minutes at commit 00a7219, and 12 min 27 s and 95 CPU-minutes at commit 1d5bd49. One static run takes about 59 s at tt. doc/notes/run_cost.md gives what was changed and the trials behind it.

## Set-up and use

You need ngspice 45, Icarus Verilog, Python 3.11 and the IHP SG13G2 kit under PDK_ROOT. The project also needs `signoff`, the sign-off command installed on the machine. Its last line is the verdict, and only SIGNOFF PASS is signed off.

| Command | What it does |
|---|---|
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
