# Share bench

The share bench (benches/share.spice) runs two whole channels on one share bus, so you can see what the charge-sharing mode does to settling, accuracy and supply charge. Each channel is a channel_analog instance (left and right) with its own bias, calibration and 3 kOhm and 10 pF line (far_left, far_right). Both share ports sit on one bus net with a 20 fF wire. Icarus's vvp engine runs once in a process, so both controllers are one d_cosim in controller_pair, outside the analog subcircuits. One run holds both modes, because the two calibrations are a large part of its cost.

## Bench

| Part | Setting |
|---|---|
| supplies | vdd and dvdd ramped from zero in 1 us, a 0 V meter in each channel's vdd (Vmeter_left, Vmeter_right) |
| references | VH 1.9 V and VL 1.3 V, each through 1 kOhm, shared by both channels |
| logic inputs | clk, rst_n, start and share_en shared, din_left and din_right, each through 200 Ohm |
| operating point | each bias's timer held at 0 V by .ic, as in the channel bench |
| options | KLU, gear, reltol 1e-3, abstol 1e-9, the truncation factor 15 from the schedule, a 20 ns step limit (the bench times settling at both far ends) |
| clock | 2 MHz through calibration, 8 MHz from 19 us, parked between conversions as in the static bench |
| record | wave.dat: both far ends, each channel's p2_hv, drive_hv, drive_hvb, share switch gate and gateb, cal_done, vdd meter current, the supply and the bus |

`make stimulus` writes benches/stimulus/share.spice from the plan share in scripts/schedule.py. share_en rises once, on the falling clock edge after E24 of conversion 4, 3.06 us after its start and 2.69 us before the next one. The controller takes share_en at each start, so conversions 1 to 4 run with the mode off and 5 to 8 with it on.

| Conversion | Left code | Right code | Mode | What it shows |
|---|---|---|---|---|
| 1 | 0 | 31 | off | first conversion, lines precharged from the end of calibration |
| 2 | 31 | 0 | off | opposite steps |
| 3 | 0 | 0 | off | one line falls, the other stays at code 0 |
| 4 | 31 | 31 | off | both rise |
| 5 | 0 | 31 | on | one line falls, the other stays at code 31 (sharing moves neither) |
| 6 | 31 | 0 | on | opposite steps, each line has half its step left after sharing |
| 7 | 0 | 0 | on | one falls, the other stays, both move to mid-scale while they share |
| 8 | 31 | 31 | on | both rise from code 0, sharing leaves the whole step |

## Figures

scripts/share.py reads wave.dat and prints each figure as `name = value`. It finds each channel's fifth p2 after its cal_done and checks it against the schedule, then reads each line at READ_DELAY (3 us) after its fifth p2. A switch conducts when its NMOS gate is 0.4 V above vss or its PMOS gate 0.4 V below vdd, as in the power-up bench.

| Figure | Definition |
|---|---|
| settle_on_us | largest settling time of either line over conversions 5 to 8, from its fifth p2 to entering the 6 mV band of its level at the read; a line whose code does not change still counts |
| err_on_mv, err_off_mv | largest \|far end - DAC equation level\| at the read, both lines, conversions 5 to 8 and 1 to 4 |
| overlap_ns | total time, whole run and both channels, in which a channel's share switch and line switch conduct together |
| settle_opposite_off_us, settle_opposite_on_us | settling of conversions 2 and 6, the larger line |
| settle_same_off_us, settle_same_on_us | settling of conversions 4 and 8, the larger line |
| settle_off_us | largest settling over conversions 2 to 4 |
| step_opposite_off_mv, step_opposite_on_mv, step_same_off_mv, step_same_on_mv | largest \|far end 10 ns before drive rises - far end at the read\| of conversions 2, 6, 4 and 8, the step the follower still has to make |
| charge_off_nc, charge_on_nc | vdd charge per channel and conversion, from the conversion's E0 over one slot (46 cycles), averaged over conversions 2 to 4 or 6 to 8 and both channels |

The script fails, printing no figure, on a missing or garbled record, a calibration that never ends, a missing transfer phase, a fifth p2 off its schedule, a line that is not connected before its read, a vdd charge that is not positive, and any share phase count other than exactly one per channel in each mode-on conversion and none elsewhere. Conversion 1 counts in err_off_mv and overlap_ns only, and the script says so.

tests/test_share.py checks the script on synthetic records (tests/cases/share/): exponential settling of known time constant, rising and falling, unequal lines and errors in both orders, a known overlap, known supply currents, and the records that must fail.

## Results

Schematic for the bias, level shifters, line switch, share switch and controller, with the follower, DAC, trim DAC and comparator extracted. Each run is `signoff sim ... --corner CORNER --samples 0`, one thread. These were trial runs, made before the two fixes under Design failures met were in the project (a scratch configuration carried them) and with the truncation factor at 7; the bench now takes 15 from its schedule. The sign-off's figures, from `signoff run signoff/sabuf.toml` at commit bb55845, are in the README and the datasheet (Charge-sharing mode); they differ from these by at most 0.13 mV and 1 ns, and that run took 149, 140 and 158 s of CPU at tt, ss_cold and ff_hot.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| settle_on_us | 0.907 | 1.042 | 0.796 |
| err_on_mv | 1.90 | 1.43 | 1.55 |
| err_off_mv | 1.91 | 1.43 | 1.48 |
| overlap_ns | 0 | 0 | 0 |
| settle_opposite_off_us | 0.907 | 1.042 | 0.796 |
| settle_opposite_on_us | 0.691 | 0.747 | 0.646 |
| settle_same_off_us | 0.907 | 1.042 | 0.796 |
| settle_same_on_us | 0.907 | 1.042 | 0.796 |
| settle_off_us | 0.907 | 1.042 | 0.796 |
| step_opposite_off_mv | 580.4 | 580.3 | 580.4 |
| step_opposite_on_mv | 290.4 | 290.3 | 290.4 |
| step_same_off_mv | 579.9 | 580.4 | 580.2 |
| step_same_on_mv | 579.1 | 579.6 | 579.4 |
| charge_off_nc | 0.3303 | 0.2645 | 0.4254 |
| charge_on_nc | 0.3314 | 0.2657 | 0.4267 |
| CPU time of the run (s, user and system) | 232 | 233 | 219 |

Every mode-on figure is within the specification's 2 us and 8 mV, and the switches never overlap. The share switch opens about 127 ns after the line switch stops conducting and closes about 377 ns before it conducts again, and both lines reach the same level (within 0.01 mV) by E20.

Sharing halves the remaining step only for opposite steps (290 against 580 mV), where the rise at tt settles in 0.69 us instead of 0.91 us. The rise is slewed by the 12 uA Po branch, so the gain is largest there. Two lines that both rise keep the whole step and the same settling time, and a line whose code stays the same (conversion 7) has to come back 290 mV, which it does in 0.57 us. The supply charge per conversion is the same in both modes, within 0.4%, because the follower is class A: Po's current flows whether it charges the line or M3.

Conversion 1 starts from lines that the followers have charged since the end of calibration (logic.md, Line precharge). Between cal_done and the first E1 the bench leaves 1.06 us, in which each line rises from 0 V to 1.295 V at tt. The left line (code 0) then has 2.2 mV left and settles at once, and the right line (code 31) rises 581 mV and settles in 0.909 us, as a rise from code 0 does. Before the precharge, both lines started from 0 V, and the right line's 1.88 V rise took 1.98 us at tt, 2.42 us at ss_cold and 1.61 us at ff_hot. These tt figures come from one run, `signoff sim signoff/sabuf.toml share --corner tt` at commit 3cdc84c, read from its wave.dat with scripts/share.py's own functions; ss_cold and ff_hot were not run with the precharge. The channel bench's first_us (row first_settle) judges the first conversion of one channel at every corner. The other figures of that run differ from the sign-off's in the README by at most 0.01 us, 0.5 mV and 0.002 nC.

The three runs took 685 CPU-seconds in all, 11.4 CPU-minutes against the plan's 16.

## Design failures met

| Seen | Cause | Fix |
|---|---|---|
| signoff refused the bench: the schematic of controller_pair has no .subckt controller_flops | controller_pair uses the output flops of circuits/controller.spice, and signoff takes a cell's subcircuits only from its own file, other listed cells or the kit | controller_flops is listed as a cell with schematic circuits/controller.spice in signoff/sabuf.toml |
| the run never left time 0 (24 CPU-minutes, stopped); controller_pair alone hung the same way on a 5 ns run | the Icarus shim of d_cosim keeps each port's value in one 32-bit word, and its output loop never ends for the pair's 58-bit output vector | sabuf_ctrl_pair_cosim's output is split into two 29-bit ports, left then right; d_cosim joins ports in their declared order, so controller_pair.spice stays as it is. Alone, the split wrapper calibrates both channels by 18.25 us in 0.86 s of CPU |
| the stimulus test of step limits failed for the share plan | the test tied the longer step limit to a parked clock, and the share bench parks its clock but times settling | the test now requires 20 ns for every bench that times settling and a parked clock for every longer limit |
| the first known record gave charge_off_nc 0.2% high | the synthetic supply current changed between two samples at the edge of a charge window | the synthetic record places two samples 1 ps apart at that edge |
