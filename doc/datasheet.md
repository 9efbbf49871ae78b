# sabuf datasheet

sabuf is one column channel of a small-panel LCD source driver on IHP SG13G2. It converts a serial 5-bit code into a level between two gamma references, VL and VH, and drives a data line of 3 kOhm and 10 pF with it. A two-capacitor charge-redistribution DAC makes the level, and a two-stage replica-diode PMOS source follower copies it onto the line with no op-amp. Each follower pair (M1 with M2, M3 with M4) runs at equal currents in its own n-wells, so its Vsg cancels at every code. At power-up a 5-bit current trim, searched by a clocked comparator and the controller, cancels the follower's residual offset.

## Functions

| Block | Function |
|---|---|
| dac | serial DAC, reset to VL, V_m = (V_{m-1} + VL + D_m (VH - VL))/2, LSB first, C1 and C2 of about 3.75 pF (cap_cmim) |
| follower | two-stage replica-diode PMOS follower, 12 uA branches, 1 pF on node c against the line's kick, drawn in common-centroid (layout/follower.tcl) |
| trim_dac | 5-bit binary current trim on the follower's diode branch, units of about 0.07 uA from a Vsg-over-R generator whose current falls with temperature, so the step stays near 1.1 to 1.2 mV at every corner; a half unit during the search |
| comparator | clocked comparator with a preamplifier, reaching vin and fo through its own switches, powered down after calibration |
| bias | weak-inversion constant-gm reference, 15 uA in all, with a start-up circuit and rppd and cap_cmim filters near 350 kHz on vbp and vbn |
| level_shift | 1.2 V to 3.3 V shifters, one for each control line, low while the supplies ramp under reset; the eight lines whose block takes one polarity (trim, half unit, comparator clock and enable) get the one-output shifter |
| line_switch | hv transmission gate between the follower and the line, closed two cycles after the last transfer |
| share_switch | hv transmission gate from out to the share bus with its own level shifter, closed from E2 to E20 in the charge-sharing mode |
| controller | logic/sabuf_ctrl.sv: conversion sequencer and calibration search, 34 flops on the 1.2 V supply |

## Ports

| Port | Direction | Level | Use |
|---|---|---|---|
| vdd, vss | supply | 3.3 to 3.6 V | analog supply |
| dvdd | supply | 1.2 V (1.08 to 1.32 V) | logic supply |
| vh, vl | input | 1.3 to 1.9 V | gamma references; drive each through at most 1 kOhm per channel, the source of every bench |
| clk | input | dvdd | 2 to 10 MHz, 2 MHz during calibration; the conversion slot is under Operation |
| rst_n | input | dvdd | low resets; the release starts the calibration |
| start | input | dvdd | a one-cycle pulse starts a conversion |
| din | input | dvdd | code bit, LSB first |
| share_en | input | dvdd | charge-sharing mode, sampled with start at E0 |
| out | output | 1.3 to 1.9 V | data line; driven toward mid-scale from cal_done to the first conversion's E1 |
| share | inout | 1.3 to 1.9 V | share bus; tie the share ports of a group of neighbouring channels together |
| cal_done | output | dvdd | high once the trim is set; the line switch closes on the same edge |

## Operation

After you release rst_n, the controller waits 8 cycles for the bias, loads mid-scale into the DAC and runs five successive-approximation steps on the trim, each ending with a comparator decision on fo against vin. cal_done rises 33 clock edges after the release, 16.25 us at 2 MHz. The trim then stays fixed and the comparator draws no current. On the same edge, after the last comparator decision, the line switch closes while the DAC still holds mid-scale, so the line charges toward mid-scale until the first conversion opens it at E1. Po charges the 10 pF line at about 1.2 V/us, so a line at 0 V reaches mid-scale about 1.4 us after cal_done. A start sampled sooner is accepted, and its conversion starts from a partly charged line.

Once cal_done is high, a start pulse begins a conversion. Drive din from the falling clock edge before each capture edge. Edges are counted from E0, the rising edge that samples start.

| Edge | Event |
|---|---|
| E0 | start and share_en sampled |
| E1 | the DAC resets to VL, and the line switch opens (the line holds its level) |
| E2 | in the charge-sharing mode, the share switch closes: out joins the share bus |
| E3, E7, E11, E15, E19 | din captured as bit 0 to bit 4 |
| E20 | the share switch opens |
| E21 | fifth transfer phase; it stays on until the next start |
| E23 | the line switch closes and the line follows the new level |
| E24 | earliest edge that samples the next start at 2 MHz. The next start's E1 opens the line switch, so leave at least 2 us from E21 to it: at 8 MHz sample the next start at E36 or later, at 10 MHz at E40 or later. |

The DAC takes 24 cycles, and the line then needs up to 2 us from E21, so a conversion slot is at least 36 cycles (4.5 us) at 8 MHz. A start at E24 at 8 MHz leaves a full-scale rise far from its level. A start sampled between E1 and E23 is ignored. The line settles from E21, the start of the last transfer phase. At the slowest clock, 2 MHz, the line switch closes 1 us after E21, and the line still settles within 2 us of E21 (Slowest clock, below).

## Characteristics

Every figure below comes from `.ci/run` on a clean clone at commit 6e65b74, where `signoff run signoff/sabuf.toml` ended SIGNOFF PASS, except the supply rejection, from `signoff sim signoff/sabuf.toml psrr` at each corner at the same commit; the drawn blocks' own configurations are in the README. Every analog block is drawn and simulated extracted; the routes between the blocks keep estimated wire loads, and the controller is its RTL co-simulated. The source column says which: "extracted" is a transistor bench in which every drawn block that it holds is its extracted layout (the whole channel, or the blocks that the bench holds), "schematic" is a block bench with no drawn block, "model" is the error and noise model (model/) with its parameters from block runs at the same corner on the same netlists, "RTL" is the controller's SystemVerilog in Icarus, and "flow" is the routed controller. Static and calibration rows have 20 mismatch samples at each corner and the comparator row 30; the others are nominal. Corners are tt (3.3 V, 27 C), ss_cold (3.3 V, -20 C, wcs passives) and ff_hot (3.6 V, 85 C, bcs passives).

| Characteristic | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Function error, codes 0, 31, 0, 16, VL 1.3 V, VH 1.9 V (mV) | 8 | 1.26 | 1.07 | 1.41 | extracted |
| Settling, 0 to 31, far end within 6 mV (us) | 2 | 0.90 | 1.03 | 0.79 | extracted |
| Settling, 31 to 0, far end within 6 mV (us) | 2 | 0.58 | 0.59 | 0.57 | extracted |
| First conversion after calibration, code 0, settling (us) | 2 | 0.44 | 0.69 | 0.56 | extracted |
| First conversion after calibration, codes 0 and 31 on two lines, slower line's settling (us) | 2 | 0.87 | 1.27 | 0.65 | extracted |
| Quiescent current after calibration (uA) | 260 at tt | 56.2 | 44.6 | 72.6 | extracted |
| Static error, codes 0, 8, 16, 24, 31, worst of 20 samples (mV) | 8 | 2.94 | 3.01 | 2.40 | extracted |
| Gain error, error at code 31 minus that at code 0, range of 20 samples (mV) | aim 1 | -2.69 to -2.76 | -2.64 to -2.72 | -2.63 to -2.70 | extracted |
| Gain error of the follower alone (mV) | aim 1 | -2.72 | -2.67 | -2.65 | model |
| Offset drift from -20 to 85 C at a held trim code (mV; uV/K) | 1.05 | 0.032; 0.31 | 0.031; 0.29 | 0.140; 1.33 | model |
| Supply rejection, vdd to the far end, worst of 1 kHz to 10 MHz (dB) | aim -40 | -27.2 at 1.26 MHz | -27.5 at 1.15 MHz | -26.9 at 1.32 MHz | extracted |
| Calibration time from reset release, 2 MHz (us) | 20 | 16.25 | 16.25 | 16.25 | extracted |
| Offset after trim, mean minus and plus 3 sigma (mV) | 5 | -2.37, 1.92 | -2.28, 1.88 | -2.14, 1.91 | extracted |
| Offset before trim, mean minus and plus 3 sigma (mV) | reported | -4.60, 4.29 | -4.54, 4.09 | -4.36, 4.81 | extracted |
| Codes 0, 1, 15, 16, 30, 31 at VH 1.5 V (mV) | 6 at tt | 0.92 | | | extracted |
| All 32 codes at VH 1.5 V (mV) | 6 | 1.04 | 1.03 | 0.77 | model |
| Monotonic, all 32 codes | yes | yes | yes | yes | model |
| Model against transistors, static error code by code (mV) | 1.5 | 0.008 | 0.016 | 0.005 | model and extracted |
| Output noise, 1 kHz to 10 MHz (uV rms) | 150 | 106.6 | 95.3 | 119.1 | model |
| Output noise, .noise estimate without sampled kT/C (uV rms) | 150 | 103.5 | 92.5 | 115.8 | extracted |
| Trim step (mV) | 0.5 to 1.5 | 1.142 to 1.147 | 1.209 to 1.217 | 1.073 to 1.076 | extracted |
| Trim reach below and above mid-code (mV) | 12 | 18.3, 17.2 | 19.4, 18.2 | 17.2, 16.1 | extracted |
| Comparator offset, sigma of 30 samples (mV) | 1 | 0.650 | 0.686 | 0.693 | extracted |
| Bias start-up after a 1 us ramp (us; a 1 ms ramp reads 0) | 3 | 1.74 | 2.24 | 1.48 | extracted |
| DAC ratio at code 16 | 0.496 to 0.504 | 0.4999 | 0.5000 | 0.4999 | extracted |
| vin's coupling to node a | 0.2 | 0.155 | 0.139 | 0.174 | model |
| vin kick after the line connects (mV) | 70 | 15.1 | 12.7 | 17.6 | extracted |
| vin shift from the line connection to the read (mV) | 0.5 | 0.21 | 0.21 | 0.23 | extracted |
| Calibration bench, failed tests | 0 | 0 of 17 | | | RTL |
| Unknown outputs under reset | 0 | 0 | | | RTL |
| Setup and hold slack, slow library corner, 5% derate (ns) | 0 | 78.94, 0.294 | | | flow |
| Setup and hold slack, fast library corner, 5% derate (ns) | 0 | 79.57, 0.124 | | | flow |
| Detailed-route violations | 0 | 0 | | | flow |

The quiescent current is judged at tt, as the specification sets it, and against the project's own 60 uA there; the other corners are printed. It is highest at ff_hot, where the weak-inversion reference's current rises with temperature and falls with rppd. On transistors the trim code at mid-scale is 17, 17 and 15 at tt, ss_cold and ff_hot without mismatch. The model finds 16 at tt, one code lower, since it leaves out the comparator's own offset (0.39 mV at tt in the offset bench on the extracted comparator without mismatch), and it is then compared at the transistors' code; its static errors agree with the transistors' within 0.09 mV. The trim step stayed within 1.03 to 1.29 mV at the four crossings of the specification's ranges too, with the trim DAC from its schematic (`make crossings` at commit 194b575, doc/crossings.md); the crossings have not been run with the drawn blocks.

The controller's flow bench puts logic/sabuf_ctrl.sv through the kit's stock OpenROAD flow at a 100 ns clock, the fastest of the channel (doc/notes/flow.md). The planted faults are each caught in the same sign-off: C1's plates drawn for 1.5 pF in the DAC's layout (model_codes), one C2 plate wired to C1's net (the DAC's ratio row), one unit of the trim DAC's largest group drawn as a dummy (the trim DAC's spread row), M1's wells tied to vdd in the layout (lvs of the core) and the search keeping a trial bit on the wrong comparator sign (logic_bench).

The channel's own blocks meet these rows of the project's own in the same run: level-shifter delay 3.44 / 4.13 / 3.19 ns (at most 5, both the two-output and the one-output shifter), swing 3.30 / 3.30 / 3.60 V (at least 3.25), idle current 74 / 95 / 82 nA (at most 200); line-switch on-resistance 213 / 229 / 166 Ohm (at most 500) and leakage 0.01 / 0.003 / 11.5 pA (at most 1000); share-switch on-resistance 1081 / 1118 / 873 Ohm (at most 2000) and leakage 0.003 / 0.002 / 2.2 pA (at most 1000); no two DAC phases, no line-switch and no share-switch conduction while the supplies ramp under reset, with 1 us and 1 ms ramps.

## Drift, gain error and supply rejection

**Drift.** The trim is searched once, at power-up. With the code held, the model moves the mid-scale offset by 0.03 to 0.14 mV from -20 to 85 C (table above), because Pa, Po and Nc are built from whole fingers of the bias diodes, so their mirror ratios do not move with temperature (doc/notes/offset_drift.md). On transistors, 10 mismatch samples at tt and at ss_cold, calibrated at one end of the range and converting at the other with the code held, read the same static error as calibrated at the converting end: 2.49 mV at worst at tt and 2.71 mV at ss_cold (`make drift` at commit 1cd01b0, outside CI; doc/notes/drift.md). You need not calibrate again when the panel warms up.

**Gain error.** The error at code 31 is about 2.7 mV below that at code 0 in every sample, so the static error cannot fall below about 1.35 mV at the ends of the range. Two thirds of it is Nc's output conductance: node c swings by 0.57 V over the range, and the change of Nc's current passes through M4, M2 and M1 (doc/notes/gain_error.md). The project's aims of 1 mV of gain error and 2 mV of static error are missed; the specification's 8 mV is met.

**Supply rejection.** A ripple on vdd reaches the far end at -48 dB at 1 kHz and -27 dB near 1.2 MHz, with vin floating at mid-scale. Two paths of equal size set the peak: the trim DAC's balance gate wiring to the group drains, and vdd ripple on the bias core's PMOS gate that reaches vbp and vbn unequally (doc/notes/psrr.md). The aim of -40 dB from 1 kHz to 10 MHz is missed; filter vdd so that its ripple near 1 MHz stays under about 20 times your error budget for it (for 1 mV at the line, under 20 mV).

![supply rejection](psrr.png)

## Charge-sharing mode

In the mode, each channel's out joins a share bus from E2 to E20 of every conversion, while the line switch is open. The lines of a group then settle to their average before the follower drives the new level at E23, with no cost in row time. Tie the share ports of a group of neighbouring channels together and set share_en high with start; the controller takes share_en at E0, so one conversion runs wholly in one mode. share_en low leaves the share switch open, and the share port may then be left on its bus. The share switch stays open under reset, during the calibration and while the supplies ramp, and never conducts together with the line switch.

The mode keeps the normal bias. The follower is class A: Po's current flows into the line or into M3, so the supply charge does not depend on the line's swing, and a smaller Po for the mode would move Vsg3 - Vsg4 (M3 carries Po's current and M4 carries Nc's) by about -23 mV, past the trim's reach.

Two channels on one share bus (the share bench, benches/share.spice), each with its own calibration and 3 kOhm and 10 pF line, VL 1.3 V, VH 1.9 V, 8 MHz, in the same sign-off run. The mode is off for conversions 1 to 4 and on for 5 to 8, with the same codes; settling is from the fifth p2 to within 6 mV, the step left is the far end's move from just before the line connects to the read, and the charge is the vdd charge of one channel over one conversion slot of 46 cycles, averaged over three conversions and both channels:

| Characteristic | Limit | tt off / on | ss_cold off / on | ff_hot off / on | Source |
|---|---|---|---|---|---|
| Opposite steps (0 to 31 beside 31 to 0), settling (us) | 2 | 0.90 / 0.69 | 1.03 / 0.74 | 0.79 / 0.64 | extracted |
| Opposite steps, step left (mV) | | 580 / 290 | 581 / 290 | 580 / 290 | extracted |
| Both rising (0 to 31), settling (us) | 2 | 0.90 / 0.90 | 1.03 / 1.03 | 0.79 / 0.79 | extracted |
| Both rising, step left (mV) | | 581 / 580 | 581 / 580 | 580 / 579 | extracted |
| vdd charge per conversion and channel (nC) | | 0.338 / 0.340 | 0.271 / 0.273 | 0.436 / 0.438 | extracted |
| Settling, every mode-on conversion and line (us) | 2 | 0.90 | 1.03 | 0.79 | extracted |
| Function error at the read, mode off / on (mV) | 8 | 1.37 / 1.42 | 1.37 / 1.37 | 1.42 / 1.41 | extracted |
| Share and line switch conducting together (ns) | 0 | 0 | 0 | 0 | extracted |

What sharing does: where neighbours step in opposite directions, as with line or dot inversion, the lines meet near mid-scale and each follower has half its step left, 290 instead of 580 mV, so the slewed rise settles about a quarter sooner (0.69 against 0.90 us at tt). What it does not do: lines that all rise keep their whole step and their settling time; a line whose code does not change is pulled to the group's average and has to come back (the mode-on conversions with one line at code 0 include it, and they stay within the settling above); and the supply charge per conversion is the same within 0.5%, since the follower's current does not depend on the swing. A group of one channel was not run: its share switch would close onto the bus wire alone, and the step is then the whole step, as in the both-rising case.

## Slowest clock

At 2 MHz the line switch closes 1 us after the last transfer begins, half the settling budget. One run of the channel at each corner with a 2 MHz conversion clock (`make slow-clock` and doc/notes/slow_clock.md, commit 194b575, outside CI, follower extracted):

| Characteristic | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Settling, 0 to 31 (us) | 2 | 1.66 | 1.79 | 1.55 | extracted |
| Settling, 31 to 0 (us) | 2 | 1.32 | 1.33 | 1.32 | extracted |
| Function error (mV) | 8 | 1.80 | 1.48 | 1.66 | extracted |

## Low-current follower against the first follower

The first follower (commit aef126b) ran its branches at 50 uA with pair devices of 800 um by 4 um. The low-current follower runs them at 12 uA with pair devices of 120 um by 4 um, C1 and C2 at 3.75 pF instead of 3 pF, 1 pF on node c, a 15 uA bias reference instead of 40 uA, and a trim DAC fed by its own generator. Its figures are from the sign-off at commit 104b945, before the DAC, trim DAC and comparator were drawn. The first follower's come from one `signoff sim signoff/sabuf.toml channel model --corner tt,ss_cold,ff_hot` in a copy of commit aef126b with the measurement script of commit 611b421, which adds vin_kick_mv, and from the sign-off at commit 6a58f45 for the noise and trim benches; all nominal, the follower extracted.

| Figure | First follower, tt / ss_cold / ff_hot | Low-current follower, tt / ss_cold / ff_hot | Source |
|---|---|---|---|
| Quiescent current (uA) | 199.7 / 155.9 / 261.3 | 55.4 / 44.0 / 71.9 | extracted |
| Follower core area (um2) | 31366 | 5713 | drawn |
| Output noise, .noise (uV rms) | 101.4 / 87.1 / 119.7 | 97.9 / 87.5 / 109.7 | extracted |
| Output noise, model (uV rms) | 103.4 / 88.9 / 121.9 | 100.3 / 89.7 / 112.3 | model |
| Settling, 0 to 31 (us) | 0.55 / 0.57 / 0.53 | 0.91 / 1.04 / 0.80 | extracted |
| Settling, 31 to 0 (us) | 0.51 / 0.51 / 0.51 | 0.58 / 0.59 / 0.57 | extracted |
| vin's coupling to node a | 0.596 / 0.565 / 0.630 | 0.159 / 0.143 / 0.180 | model |
| vin kick after the line connects (mV) | 177.0 / 153.7 / 197.0 | 31.7 / 26.3 / 37.7 | extracted |
| vin shift from the line connection to the read (mV) | 2.17 / 1.82 / 2.57 | 0.19 / 0.18 / 0.20 | extracted |
| Trim step (mV) | 1.106 to 1.114 / 0.903 to 0.909 / 1.386 to 1.396 | 1.152 to 1.157 / 1.220 to 1.229 / 1.082 to 1.085 | extracted |

The current falls by 3.6 times and the core's area by 5.5 times. The rise settles later, because Po's 12 uA slews the 10 pF line at about 1.2 V/us, and takes 1.04 us of the 2 us budget at worst at 8 MHz. The noise does not rise although the follower's gm falls by about four times. The model puts the follower's own share at 54.8 uV at tt against 51.5 uV before, and the bias lines' share at 83.4 uV against 88.4 uV: vin follows node a four times less, so the gains from vbp and vbn to the line fall from -2.80 and -2.26 to -1.86 and -1.86.

## Unmet rows

No row of the specification or of the project's own is unmet, and signoff/pending is empty. Of the stretch rows, which gate nothing, the static error of 5 mV is met (3.01 mV at worst) and the settling of 1 us is met on the fall but missed on the rise at ss_cold (1.03 us). Three aims of the project that are not rows are missed: static error at most 2 mV (3.01 mV at worst), gain error at most 1 mV (-2.76 mV at worst) and supply rejection of -40 dB from 1 kHz to 10 MHz (-26.9 dB at worst); Drift, gain error and supply rejection, above, says why.

## Area

Every analog block is drawn, each at most 80 um wide so that the channel fits one column of 80 um; the areas are the bounding boxes that lvs reports, the same as `make plots` prints. The controller is routed by the flow bench. The routes between the blocks are not drawn yet (the column is not assembled), and the channel keeps estimated wire loads on them.

| Part | Area (um2) | Source |
|---|---|---|
| follower core (M1 to M4, Pa, Nc, Po, the 1 pF on node c), layout/follower.tcl | 8,388 (76.46 by 109.71 um) | drawn |
| DAC (C1 and C2 as 40 unit plates with a dummy ring, eight switches under them), layout/dac.tcl | 14,876 (77.00 by 193.20 um) | drawn |
| trim DAC (64 units in one array, generator, resistor, switches), layout/trim_dac.tcl | 5,297 (65.61 by 80.73 um) | drawn |
| comparator (pair, loads, latch and logic), layout/comparator.tcl | 10,451 (75.89 by 137.71 um) | drawn |
| bias block (reference, mirrors, resistors, the vbn and vbp plates), layout/bias.tcl | 19,924 (79.0 by 252.2 um) | drawn |
| 5 two-output level shifters, layout/level_shift.tcl | 21,135 (each 46.38 by 91.13 um) | drawn |
| 8 one-output level shifters, layout/level_shift_single.tcl | 32,248 (each 44.23 by 91.13 um) | drawn |
| line switch, layout/line_switch.tcl | 191 (13.22 by 14.47 um) | drawn |
| share switch with its own two-output shifter, layout/share_switch.tcl | 5,551 (60.91 by 91.13 um) | drawn |
| controller | 10,631 of core (3,505 of cells) in a 139.7 by 139.7 um die | flow |
| channel | about 128,700 | the sum, without the routes between the blocks |

The analog blocks add up to 118,061 um2, of which the 14 level shifters take 58,934. Each shifter is 91 um tall because its 80 um leak device is drawn upright; a leak device folded into a series of shorter ones would be the next saving, and the comparator's seven wiring channels the one after.

![drawn blocks](layout.png)

## Plots

Made by `make datasheet` (scripts/datasheet_plots.py) from the run folders of the sign-off named in each title. The layout figure under Area is made by `make plots` (scripts/layout_plot.py) from the GDS that `make layout` draws.

![transfer and error against code](transfer.png)

![settling at the far end](settling.png)

![bias start-up](startup.png)

