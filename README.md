# sabuf

sabuf is one column channel of a small-panel LCD source driver on IHP SG13G2. A serial 5-bit code, LSB first, is converted by a two-capacitor charge-redistribution DAC between the gamma references VL and VH. A two-stage replica-diode PMOS source follower copies the DAC level onto the data line (3 kOhm and 10 pF) with no op-amp. At power-up a 5-bit current trim, searched by a clocked comparator and a SystemVerilog controller, cancels the follower's residual offset.

```
 din,start,clk,rst_n (dvdd)         VH  VL
        |                            |   |
   [sabuf_ctrl.sv] --phases--> [level_shift] --> [dac] --vin--+--> [follower] --fo--[line_switch]--out-- line
        ^      +--trim, half--> [level_shift] --> [trim_dac] -----+
        |      +--cmp_en, cmp_clk--> [level_shift] --> [comparator] <-- vin, fo
        +------------------------------- cmp_out (dvdd)
                            [bias] --filtered vbp, vbn--> every source and sink
```

## Results

Every figure below comes from the schematic (no block is drawn yet). Rows not listed here, and every row that is still open, stand in signoff/pending.

| Row | Limit | Figure | Corner | Run |
|---|---|---|---|---|
| function_typical | 8 mV | 7.88 mV | tt | `signoff sim signoff/sabuf.toml channel --corner tt` |
| settle_rise | 2 us | 0.46 us | tt | same run |
| settle_fall | 2 us | 0.43 us | tt | same run |
| quiescent_current | 260 uA | 199 uA | tt | same run |
| DAC ratio with the follower and comparator attached | 0.5 | 0.511 | tt | same run (figure ratio) |
| calibration done after the supply ramp starts | | 18.25 us | tt | same run |

One channel run at tt took 7 min 45 s of CPU time. The static bench needs 20 such runs at each of three corners, about 4 hours on this 2-core machine, and has not been run.

## Set-up and use

You need ngspice 45, Icarus Verilog, Python 3.11 and the IHP SG13G2 kit under PDK_ROOT. The project also needs `signoff`, the sign-off command installed on the machine. Its last line is the verdict, and only SIGNOFF PASS is signed off.

| Command | What it does |
|---|---|
| `make demo` | builds the controller and runs the whole channel at tt, printing each conversion |
| `make check` | runs the tests (controller testbench, measurement scripts) and `signoff run` on each configuration in signoff/ |

## Conversion timing

din is sampled on rising clk edges counted from the edge E0 that samples start. Drive din from the falling edge before each capture edge.

| Edge | Event |
|---|---|
| E0 | start sampled |
| E3, E7, E11, E15, E19 | din captured as bit 0 to bit 4 (LSB first) |
| E21 | fifth p2, settling is timed from here |
| E22 | drive rises, the line follows the new level |

doc/notes/logic.md gives the full timing and the calibration sequence.
