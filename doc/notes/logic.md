# Controller logic

The controller (logic/sabuf_ctrl.sv) sequences the DAC phases, the output switch, the share switch and the power-up trim search of one channel. Every output is a flip-flop output, and a whole cycle with all four DAC phases low lies between any two of them, so the phases stay non-overlapping after the level shifters. In ngspice the logic runs in Icarus through d_cosim (circuits/controller.spice). Each output flop is modelled as a bridge with a 1 ns edge and a 2 kOhm output resistance into a 10 fF wire, with both Q and QN, because the level shifters take both polarities. Each input carries 8 fF of gate and wire load.

## Building and testing

You build the compiled designs with `make -C logic logic` (or `make -f logic/Makefile logic` from the root), which writes build/logic/sabuf_ctrl.vvp for one channel and build/logic/sabuf_ctrl_pair.vvp, two controllers in one d_cosim, for the two-channel share bench. Every deck that instantiates the controller must hold this model line, because only decks get $ROOT replaced:

    .model sabuf_ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/sabuf_ctrl.vvp"]

`make -C logic logic-test` runs the Icarus testbench logic/sabuf_ctrl_tb.sv, which ends with a line 'N passed, N failed' and fails the target on any failed check. The cocotb calibration bench around the model and the reset test of the sign-off are described in logic_bench.md.

## Conversion timing

A conversion starts when start is high at a rising clock edge E0 while cal_done is high and no conversion is running. Edges are counted from E0.

| Edge | Event |
|---|---|
| before E0 | drive high, since the end of calibration for the first conversion and since E23 for every later one |
| E0 | start sampled, share_en taken as the conversion's mode |
| E1 | dac_reset rises, drive falls (the line holds its level) |
| E2 | dac_reset falls; share rises if share_en was high at E0 |
| E3, E7, E11, E15, E19 | din sampled as bit 0 to bit 4 (LSB first), p1_high = din and p1_low = not din for one cycle |
| E5, E9, E13, E17, E21 | p2 of bit 0 to bit 4; the fifth p2 stays on until the next start |
| E20 | share falls |
| E23 | drive rises, two cycles after the fifth p2 begins |
| E24 | earliest edge at which the next start is sampled; p2 falls on that edge |

A start sampled between E1 and E23 is ignored, and so is share_en with it. The fifth p2 stays on after the conversion, so C1 stays on vin and a kick from the line or the bias lines decays instead of being stored (hold_node.md). It falls on the edge that samples the next start, a whole cycle before dac_reset rises. din must meet the setup and hold of the input flop around each sampling edge, which at 8 MHz lies 375, 875, 1375, 1875 and 2375 ns after E0.

## Share phase

share closes the share switch from the channel's out to the share bus. It is high from E2 to E20 of a conversion whose start edge E0 found share_en high, and low in every other cycle.

| Condition | share |
|---|---|
| share_en high at E0 | high from E2 to E20, one cycle after drive falls and three before it rises |
| share_en low at E0 | low for the whole conversion |
| share_en changed after E0, or with a start that is ignored | no effect until the next accepted start |
| under reset, in calibration, idle | low, whatever share_en is |

share_en is registered into share_mode only at an accepted start, and share is a registered decode like every phase, so share and drive are never high in the same cycle and share_en needs setup and hold at E0 only. rst_n clears share asynchronously.

## Calibration timing

rst_n asserts asynchronously, and its release passes two synchronising flops. Cycle 0 starts at the third rising edge after the release.

| Cycles | Outputs |
|---|---|
| under reset | dac_reset high, trim 10000, all else low |
| 0 to 7 | cmp_en and dac_reset high (bias wait) |
| 8, 9, 10, 11 | gap, p1_high, gap, p2 (mid-scale load) |
| 12 to 14 | gaps, trim 10000 and half low (offset before trim is read here) |
| 15 to 29 | five steps of three cycles, MSB first, half high, cmp_clk high in the third cycle |
| 30 on | trim kept, half and cmp_en low, cal_done and drive high |

At the edge that ends each step, cmp_out high clears the trial bit and cmp_out low keeps it, and the next trial bit is set. cal_done rises 33 edges after the release, which is 16.25 us at 2 MHz against the specification's 20 us.

## Line precharge

drive rises on the same edge as cal_done, the edge that takes the fifth decision, and stays high until E1 of the first conversion. The line then charges toward mid-scale, which the DAC still holds from the calibration, so the first conversion no longer starts from a line at 0 V. drive must not rise earlier: the line connection pulls fo down by more than a volt, and that slew would reach the comparator while it decides. cal_done does not wait for the line, so a conversion started at once begins from a line that is only partly charged: Po's 12 uA slews the 10 pF line at about 1.15 V/us at tt, so by that slew the line needs about 1.4 us from cal_done to reach mid-scale (an estimate; the bench's first start comes earlier). share stays low through the precharge, as through the whole calibration.

In the channel bench at tt (`signoff sim signoff/sabuf.toml channel --corner tt`, commit 3cdc84c, extracted follower, DAC, trim DAC and comparator, the rest schematic), drive's level shifter output rises 3 ns after cal_done, and the far end climbs from 0 V to 1.293 V by the first E1, 1.06 us later. The first conversion (code 0) then has 2.9 mV left, so first_us reads 0 us. The same bench on the controller without the precharge read a 1298 mV step and first_us 1.50 us.

## Results

The Icarus testbench (`make -C logic logic-test`, commit 3cdc84c) passes 49 of 49 checks: the search with offsets of +5.0, -7.5, +0.44, -4.07, +20 and -20 mV on a 1.1 mV step with share_en high, drive high from cal_done through 12 idle cycles and at E0 of every conversion, the din capture edges for codes 0, 1, 16, 31, 16, 10 and 31, four of them with share_en high at E0, the fifth p2 held until the next start, a start repeated during a conversion, phase overlap and gaps, share never high with drive or before cal_done, and known outputs under reset with unknown inputs. share_en is valid only at E0 and unknown after it, so a mode taken at any other edge shows as an unknown share.

The controller is simulated on transistors only inside the channel, static and codes benches, whose figures are in the README. The power-up bench holds the output flops in reset with the kit's flip-flop (powerup.md).

## Design failures

**Logic frozen in d_cosim.** With the wrapper compiled without a timescale, no output left zero in a trial deck, not even the reset value of trim, and every measure failed. d_cosim advances Icarus in whole time units, and the default unit is 1 s. The wrapper, the design and the testbench each set `timescale 1ns / 1ps`.

**Figure printed twice.** The first smoke run showed half_before with two values. A control-section meas prints its own "name = value" line, and one meas had the name of an echoed figure. Intermediate measures now have names of their own.

**Drive fall timed from the wrong reset.** drive_fall_skew_ns read 3000 ns. The output bridge brings dac_reset from 0 to its reset level at time zero, and that counted as the first rising edge. Edges are now counted from the start of each conversion (td).

**Channel run on a stale controller.** The first channel run after the line precharge read first_step_mv 1298 and every other figure equal to the run before. signoff sim loads build/logic/sabuf_ctrl.vvp as it finds it and does not compile the RTL, so the run still used the controller without the precharge. Run `make logic` after every change to logic/sabuf_ctrl.sv and before any bench that holds the controller; the rerun read first_step_mv 2.87.
