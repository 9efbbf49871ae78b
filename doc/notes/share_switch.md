# Share switch

The share switch (circuits/share_switch.spice) connects the channel's out to the share bus, which is common to a group of channels. It is an hv transmission gate with its own level shifter. With share_en high the controller closes it from E2 to E20 of a conversion, while the line is disconnected from the follower, so the lines of the group average before the line switch connects them again at E23. At every other time it is open, including while the supplies ramp under reset.

| Port | Domain | Use |
|---|---|---|
| out | 1.3 to 1.9 V | the channel's data line, near end |
| share | 1.3 to 1.9 V | the share bus |
| phase, phaseb | dvdd | the controller's share flop, Q and QN |
| vdd, dvdd, vss | | supplies; dvdd biases the shifter's leak device |

## Sizing

Each line is 3 kOhm and 10 pF. With every line of a group tied to one bus of small capacitance, each line's difference from the group's mean decays with (3 kOhm + Ron) x 10 pF, whatever the group's size. For two lines this is the same as (6 kOhm + 2 Ron) x 5 pF. The share phase is 18 cycles, 1.8 us at the fastest clock (10 MHz). The line's 3 kOhm sets most of the time constant, so the gate is sized small. Its off leakage and the charge it releases when it opens land on the held line, and its capacitance sits on out and on the bus.

| Device | Size | Reason |
|---|---|---|
| XNpass | hv NMOS 3 / 0.45 um | carries the 1.3 V end, 0.71 to 0.79 kOhm there with the PMOS |
| XPpass | hv PMOS 4.5 / 0.4 um | carries the 1.9 V end, where body effect takes most of the NMOS's drive, 1.12 kOhm there at ss_cold |
| Xshift | level_shift | the same shifter as every phase, so the switch is off under reset (doc/notes/powerup.md) |
| Cwire_gate, Cwire_gateb | 5 fF | 50 um of Metal2 from the shifter to the gate |

The widths are 3/16 of the line switch's at the same length and the same PMOS to NMOS ratio. A sweep of the gate alone gave these worst on-resistances in Ohm. It was a one-off ngspice run with the kit's MOS corner models, gates at the rails, 1.3 to 1.9 V in 50 mV steps.

| NMOS / PMOS width (um) | tt | ss_cold | ff_hot |
|---|---|---|---|
| 1 / 1.5 | 3287 | 3421 | 2669 |
| 2 / 3 | 1622 | 1673 | 1316 |
| 2 / 4 | 1440 | 1498 | 1196 |
| 3 / 4.5 | 1081 | 1118 | 873 |
| 3 / 6 | 960 | 1001 | 794 |
| 4 / 6 (the first cut) | 851 | 917 | 664 |

The 2 / 3 um gate leaves only 16% against the 2 kOhm limit at ss_cold. The 3 / 4.5 um gate leaves 44%, and the 4 / 6 um gate would take about 2 ns off a 41 ns time constant.

## Rows and their reasons

| Row | Figure | Limit | Reason |
|---|---|---|---|
| share_ron | switch.share_ron_max_ohm | 2000 Ohm | at 2 kOhm the time constant is 50 ns, so a 0.58 V difference falls to 6 mV in 4.6 time constants, 0.23 us, 13% of the 1.8 us share phase at 10 MHz |
| share_leak | switch.share_leak_pa | 1000 pA | as the line switch: while the line is held for a conversion (3 us at 8 MHz), 1 nA moves its 10 pF by 0.3 mV |
| powerup_share | powerup.share_on_ns | 0 ns | the line stays off the bus until the controller closes the switch |

## Results

Schematic, `signoff sim signoff/sabuf.toml switch --corner CORNER` (benches/switch.spice). The gate is driven through its own shifter from dvdd levels, with 1 mV across for the on-resistance and 0.6 V across, both ways, for the leakage.

| Corner | 1.3 V (Ohm) | 1.6 V (Ohm) | 1.9 V (Ohm) | share_ron_max_ohm | share_leak_pa |
|---|---|---|---|---|---|
| tt | 790 | 891 | 1082 | 1082 | 0.006 |
| ss_cold | 711 | 847 | 1118 | 1118 | 0.002 |
| ff_hot | 764 | 806 | 873 | 873 | 4.87 |

Power-up, schematic, `signoff sim signoff/sabuf.toml powerup --corner CORNER` (benches/powerup.spice, both ramps, dvdd with vdd and one ramp late). share_on_ns read 0 at every corner and ramp. The largest turn-on drive seen on the share switch's gates was:

| Corner | tramp | NMOS gate above vss (V) | PMOS gate below vdd (V) |
|---|---|---|---|
| tt | 1 us | 0.112 | 0.248 |
| tt | 1 ms | 0.070 | 0.125 |
| ss_cold | 1 us | 0.133 | 0.224 |
| ss_cold | 1 ms | 0.083 | 0.120 |
| ff_hot | 1 us | 0.096 | 0.250 |
| ff_hot | 1 ms | 0.052 | 0.026 |

A copy of the tt 1 us power-up run with the share flop's Q and QN swapped, so that the flop sets under reset, read share_on_ns 3372 and off_gate_max_v 3.3, which shows that the figure sees a switch that closes.

## One-off runs

These were run once on ngspice with the kit's MOS corner models and typical capacitors, and are not benches:
- Two lines, each through a share switch to a 20 fF bus, far ends starting at 1.300 and 1.881 V, share phase from an ideal 2 ns edge. The far ends agreed within 6 mV 181 ns after the phase edge at tt, 180 ns at ss_cold and 177 ns at ff_hot, and settled at 1.591 V. When the switches opened the held lines moved by -0.31 to -0.43 mV.
- With out ramped from 1.3 to 1.9 V at tt, the open switch loads out with 3.7 fF, and a closed one 21.7 fF.

The two-channel share bench (benches/share.spice) is the test of the mode in the channel.

## Failures met

No run failed. Each power-up run's log carries "Warning: redefinition of .subckt level_shift, ignored", because the share_switch cell's netlist carries its own copy of level_shift beside the level_shift cell. The two copies are the same schematic.

## Not covered

The switch is drawn (layout/share_switch.tcl, layout_switches.md) and simulated extracted; its drawn wires replace the two estimated wire capacitors of the table above, which are gone from circuits/share_switch.spice. It was not run at the crossings of `make crossings`.
