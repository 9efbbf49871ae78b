# sabuf datasheet

sabuf is one column channel of a small-panel LCD source driver on IHP SG13G2. It converts a serial 5-bit code into a level between two gamma references, VL and VH, and drives a data line of 3 kOhm and 10 pF with it. A two-capacitor charge-redistribution DAC makes the level, and a two-stage replica-diode PMOS source follower copies it onto the line with no op-amp. Each follower pair (M1 with M2, M3 with M4) runs at equal currents in its own n-wells, so its Vsg cancels at every code. At power-up a 5-bit current trim, searched by a clocked comparator and the controller, cancels the follower's residual offset.

## Functions

| Block | Function |
|---|---|
| dac | serial DAC, reset to VL, V_m = (V_{m-1} + VL + D_m (VH - VL))/2, LSB first, C1 and C2 of about 3 pF (cap_cmim) |
| follower | two-stage replica-diode PMOS follower, 50 uA branches, drawn in common-centroid (layout/follower.tcl) |
| trim_dac | 5-bit binary current trim on the follower's diode branch, step near 1.1 mV at tt, plus a half unit during the search |
| comparator | clocked comparator with a preamplifier, reaching vin and fo through its own switches, powered down after calibration |
| bias | weak-inversion constant-gm reference of 10 uA with a start-up circuit and rppd and cap_cmim filters on vbp and vbn |
| level_shift | 1.2 V to 3.3 V shifters, one for each control line, low while the supplies ramp under reset |
| line_switch | hv transmission gate between the follower and the line, closed two cycles after the last transfer |
| controller | logic/sabuf_ctrl.sv: conversion sequencer and calibration search, 32 flops on the 1.2 V supply |

## Ports

| Port | Direction | Level | Use |
|---|---|---|---|
| vdd, vss | supply | 3.3 to 3.6 V | analog supply |
| dvdd | supply | 1.2 V (1.08 to 1.32 V) | logic supply |
| vh, vl | input | 1.3 to 1.9 V | gamma references |
| clk | input | dvdd | 2 to 10 MHz, 2 MHz during calibration |
| rst_n | input | dvdd | low resets; the release starts the calibration |
| start | input | dvdd | a one-cycle pulse starts a conversion |
| din | input | dvdd | code bit, LSB first |
| out | output | 1.3 to 1.9 V | data line |
| cal_done | output | dvdd | high once the trim is set |

## Operation

After you release rst_n, the controller waits 8 cycles for the bias, loads mid-scale into the DAC and runs five successive-approximation steps on the trim, each ending with a comparator decision on fo against vin. cal_done rises 33 clock edges after the release, 16.25 us at 2 MHz. The trim then stays fixed and the comparator draws no current.

Once cal_done is high, a start pulse begins a conversion. Drive din from the falling clock edge before each capture edge. Edges are counted from E0, the rising edge that samples start.

| Edge | Event |
|---|---|
| E0 | start sampled |
| E1 | the DAC resets to VL, and the line switch opens (the line holds its level) |
| E3, E7, E11, E15, E19 | din captured as bit 0 to bit 4 |
| E21 | fifth transfer phase; it stays on until the next start |
| E23 | the line switch closes and the line follows the new level |
| E24 | earliest edge that samples the next start |

A conversion takes 24 cycles, 3 us at 8 MHz. A start sampled between E1 and E23 is ignored. The line settles from E21, the start of the last transfer phase.

## Characteristics

Every figure below comes from the sign-off in `.ci/run` on a clean clone at commit 6a58f45 (SIGNOFF OPEN, with only hold_node_shift open). The follower core is drawn and simulated extracted; every other block is simulated from its schematic. The source column says which: "extracted" is a transistor bench whose follower is the extracted layout (the whole channel, or for the trim and noise rows the blocks around the follower), "schematic" is a block bench without the follower, from schematics, "model" is the error and noise model (model/) with its parameters from block runs at the same corner on the same netlists, "RTL" is the controller's SystemVerilog in Icarus, and "flow" is the routed controller. Static and calibration rows have 20 mismatch samples at each corner and the comparator row 30; the others are nominal. Corners are tt (3.3 V, 27 C), ss_cold (3.3 V, -20 C, wcs passives) and ff_hot (3.6 V, 85 C, bcs passives).

| Characteristic | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Function error, codes 0, 31, 0, 16, VL 1.3 V, VH 1.9 V (mV) | 8 | 0.44 | 0.72 | 0.65 | extracted |
| Settling, 0 to 31, far end within 6 mV (us) | 2 | 0.55 | 0.57 | 0.53 | extracted |
| Settling, 31 to 0, far end within 6 mV (us) | 2 | 0.51 | 0.51 | 0.51 | extracted |
| Quiescent current after calibration (uA) | 260 at tt | 199.7 | | | extracted |
| Static error, codes 0, 8, 16, 24, 31, worst of 20 samples (mV) | 8 | 2.47 | 2.40 | 2.96 | extracted |
| Calibration time from reset release, 2 MHz (us) | 20 | 16.25 | 16.25 | 16.25 | extracted |
| Offset after trim, mean minus and plus 3 sigma (mV) | 5 | -1.65, 2.26 | -1.62, 2.06 | -1.91, 2.28 | extracted |
| Offset before trim, mean minus and plus 3 sigma (mV) | reported | -3.26, 2.34 | -3.03, 2.39 | -3.27, 2.51 | extracted |
| Codes 0, 1, 15, 16, 30, 31 at VH 1.5 V (mV) | 6 at tt | 0.98 | | | extracted |
| All 32 codes at VH 1.5 V (mV) | 6 | 1.05 | 0.53 | 1.13 | model |
| Monotonic, all 32 codes | yes | yes | yes | yes | model |
| Model against transistors, static error code by code (mV) | 1.5 | 0.044 | 0.064 | 0.028 | model and extracted |
| Output noise, 1 kHz to 10 MHz (uV rms) | 150 | 103.4 | 88.9 | 121.9 | model |
| Output noise, .noise estimate without sampled kT/C (uV rms) | 150 | 101.4 | 87.1 | 119.7 | extracted |
| Trim step (mV) | 0.5 to 1.5 | 1.106 to 1.114 | 0.903 to 0.909 | 1.386 to 1.396 | extracted |
| Trim reach below and above mid-code (mV) | 12 | 17.7, 16.6 | 14.5, 13.6 | 22.2, 20.9 | extracted |
| Comparator offset, sigma of 30 samples (mV) | 1 | 0.460 | 0.422 | 0.471 | schematic |
| Bias start-up after a 1 us ramp (us; a 1 ms ramp reads 0) | 3 | 1.25 | 1.66 | 0.91 | schematic |
| DAC ratio at code 16 | 0.496 to 0.504 | 0.5001 | 0.5011 | 0.4990 | extracted |
| Calibration bench, failed tests | 0 | 0 of 11 | | | RTL |
| Unknown outputs under reset | 0 | 0 | | | RTL |
| Setup and hold slack, slow library corner, 5% derate (ns) | 0 | 78.96, 0.297 | | | flow |
| Setup and hold slack, fast library corner, 5% derate (ns) | 0 | 79.56, 0.125 | | | flow |
| Detailed-route violations | 0 | 0 | | | flow |

The trim code at mid-scale is 16 at every corner, in the model and on transistors, without mismatch. The model's levels at VH 1.9 V agree with the transistors' static errors (+1.03 to -0.95 mV over codes 0 to 31 at tt) within 0.07 mV. At VH 1.5 V and tt the model picks trim code 15 where the codes bench on transistors picks 16, because the transistors decide before the bias lines have recovered from each trial step (doc/notes/model.md), so the model's errors there sit about one step lower.

The controller's flow bench puts logic/sabuf_ctrl.sv through the kit's stock OpenROAD flow at a 100 ns clock, the fastest of the channel (doc/notes/flow.md). The planted faults are each caught in the same sign-off: C1 drawn at 1.5 pF (model_codes reads 41.2 to 42.6 mV), the trim DAC's largest group one unit short (trim_step), M1's wells tied to vdd in the layout (lvs of the core) and the search keeping a trial bit on the wrong comparator sign (logic_bench).

The channel's own blocks meet these rows of the project's own in the same run: level-shifter delay 2.80 / 4.02 / 2.51 ns (at most 5), swing 3.30 / 3.30 / 3.60 V (at least 3.25), idle current 74 / 95 / 82 nA (at most 200); line-switch on-resistance 213 / 229 / 166 Ohm (at most 500) and leakage 0.03 / 0.003 / 25.9 pA (at most 1000); no two DAC phases and no line-switch conduction while the supplies ramp under reset, with 1 us and 1 ms ramps.

## Unmet rows

One row is unmet. It is a row of the project's own, not of the specification, and stands in signoff/pending after three recorded attempts (doc/notes/hold_node.md).

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| hold_node_shift, vin's move from just before the line connects to the read (mV) | 0.5 | 2.17 | 1.82 | 2.57 | extracted |

vin returns to its settled level while the transfer's kick on vbp and vbn decays, with C1 still on vin, so the shift does not reach the line: the function error stays at 0.44 to 0.72 mV. The stretch rows are met too: static error 2.96 mV at worst against 5 mV, and settling 0.57 us at worst against 1 us.

## Area

| Part | Size | Source |
|---|---|---|
| follower core (M1 to M4, Pa, Nc, Po), layout/follower.tcl | 31366 um2, 326.4 by 96.1 um | drawn, `make plots` |
| controller, routed by the flow bench | 133.4 by 133.4 um die, 3217 um2 of cells | flow |

The rest of the channel (DAC, trim DAC, comparator, bias, level shifters, line switch) is not drawn yet, so the channel's own area is not known. The routes between the follower and the other blocks are not drawn either; C1 is sized on the extracted follower's load and will need sizing again once they are.

## Plots

Made by `make datasheet` (scripts/datasheet_plots.py) from the run folders of the sign-off named in each title.

![transfer and error against code](transfer.png)

![settling at the far end](settling.png)

![bias start-up](startup.png)

![follower layout](follower_layout.png)
