# Trim DAC

The trim DAC (circuits/trim_dac.spice) sinks current from node b of the follower, so that each code moves one unit of current from M2 to M1 and the offset at the line rises with the code. Code k sinks 31 - k units of about 0.42 uA, and the half unit adds half a unit during the calibration search. Each group sinks while its control input is high, so the controller drives the inverted code.

| Port | Direction | Function |
|---|---|---|
| sink4 to sink0 | input | group 4 (16 units) to group 0 (1 unit) on while high |
| half | input | half unit on while high |
| iout | output | sunk current, node b |
| vbn | input | NMOS bias line from the bias block |
| vdd, vss | supply | |

## Sizing

Every unit is 1 um by 12 um on vbn, 1/24 of the 24 um per 10 uA vbn unit. L of 12 um keeps the current flat as node b moves with the code. Each binary group is one device of the group's total width with one finger per unit (group 4 is 16 um with 16 fingers), so a group has the area, and so the mismatch, of its separate units. Each finger keeps the unit's 1 um width, because a single wide finger carries more current per um than the unit. The half unit is two units in series. The switches are 1 um by 0.45 um for a small channel charge.

## Running the trim bench

The trim bench (benches/trim.spice) holds vin at 1.6 V through 1 kOhm, loads the follower with the line switch and the line, and solves the operating point at all 32 codes with the half unit off. You run it with `signoff sim signoff/sabuf.toml trim --corner tt` (or ss_cold, ff_hot). It prints the offset at every code as it runs, then every step along the trim's overall direction (step_mv), and the reach below and above the code-16 offset.

## Results

Schematic, one run at each corner with `signoff sim signoff/sabuf.toml trim --corner CORNER`.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| step_mv, least | 0.5 mV | 1.107 | 0.903 | 1.387 |
| step_mv, largest | 1.5 mV | 1.114 | 0.909 | 1.397 |
| reach_down_mv | 12 mV | 17.75 | 14.49 | 22.24 |
| reach_up_mv | 12 mV | 16.66 | 13.59 | 20.87 |

The largest step at ff_hot leaves 0.10 mV of margin, and the smaller reach at ss_cold leaves 1.6 mV.

## Planted fault

tests/faults/trim_group_short.patch makes group 4 one unit short (15 fingers instead of 16). The [[fault]] entry trim_group_short in signoff/sabuf.toml applies it to a copy of the project and expects trim_step to fail. Codes 15 and 16 then sink the same current, so the step between them falls to zero.

Schematic, `signoff sim signoff/sabuf.toml trim --corner CORNER` in a copy of the project with the patch applied:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| step_mv, code 15 to 16 | -0.0012 | -0.0007 | -0.0013 |
| step_mv, the other 30 | 1.108 to 1.115 | 0.904 to 0.909 | 1.388 to 1.397 |
| reach_down_mv | 16.64 | 13.58 | 20.85 |

trim_step fails at every corner. `signoff run signoff/sabuf.toml --only faults` is the narrowest sign-off run that judges the fault, and it has not been run. Besides the patched copy, that check reruns every spec row without the fault as its reference, so it costs about as much as the spec part of a whole run.

## Design failures

**Single-finger groups broke the binary ratio.** With each group as one finger of the group's width (16 um by 12 um for group 4), the trial at tt gave steps from 1.108 to 2.138 mV, the largest at code 15 to 16, and -22.87 mV at code 0 against -17.80 mV with separate units. The 1 um unit carries less current per um than a wide finger. The groups now have one finger per unit, and the offsets match those of 31 separate units within 0.001 mV at every code at tt.
