# Trim DAC layout

You build the trim DAC (circuits/trim_dac.spice, doc/notes/trim.md) with `make build/layout/trim_dac.gds`. layout/trim_dac.tcl places the kit's Magic device generators in a column 65.6 um wide and draws the wiring between them by hand, and writes build/layout/trim_dac.gds. `signoff extract signoff/trim_dac.toml trim_dac` then writes build/extracted/trim_dac.spice. Neither file is committed. The script needs build/venv (`make venv`): KLayout adds the resistor's EXTBlock layer to the GDS after Magic writes it (layout.md).

## Floor plan

| Part | Where | Devices |
|---|---|---|
| unit array | 16 rows of 4 units between a short dummy at each row end, 64.4 um by 44.8 um from (-5.4, 0) | the 64 unit-geometry devices: Xdiode's 16 fingers, groups 4 to 0, Xhalf_upper and Xhalf_lower, Xbalance_feed's 15 fingers |
| bottom row, under the array | from the left: Xsink; Xreference and Xpass; the balance source and diode; the six switches under the array's right end | Xsink, Xreference, Xpass, Xbalance_source, Xbalance_diode, Xswitch4 to Xswitch0, Xswitch_half |
| channel, under the bottom row | five Metal3 tracks and the Metal1 vss rail | unit_gate, reference_drain, reference_gate, vdd, iout |
| under the channel | 24 horizontal rppd segments in one guard ring, 62.5 um by 24.5 um from (-6.2, -36.3); the top ones lie under the channel's tracks | Xresistor |
| over the resistor, the channel and the balance source | MIM between Metal5 and TopMetal1, 15 um square from (19.2, -17.4), right of Xpass, clear of every Metal4 stub and spine and off the unit array | Xcompensation |

| Figure | Value |
|---|---|
| bounding box | 65.61 um by 80.73 um, from (-6.18, -36.32) to (59.43, 44.41) |
| area (lvs, trim_dac.area_um2) | 5,297 um2 |
| before the redraw (8 rows of 8, commit 4ef2000) | 147.1 um by 44.6 um, 6,562 um2 |

Each unit is one finger of 0.5 um by 12 um in the kit generator's guard ring. Neighbouring rings overlap exactly (13.4 um pitch), so every unit has the same surroundings, and the rows are 2.8 um apart, where their thick-oxide layers overlap and four Metal3 tracks fit under each row. The array, bottom (row 0) to top, with D the diode, 4 to 0 the groups, B the balance feed, and L and U the half unit's lower and upper device:

| Row | Columns 0 to 3 | Row | Columns 0 to 3 |
|---|---|---|---|
| 15 | 4 B 3 D | 7 | 4 L U D |
| 14 | B 4 D 3 | 6 | B 4 D 3 |
| 13 | D 2 B 4 | 5 | 1 D 4 B |
| 12 | 2 D 4 B | 4 | D B 3 4 |
| 11 | 4 3 B D | 3 | B 4 D 2 |
| 10 | B 4 D 1 | 2 | 4 B 2 D |
| 9 | 3 D 4 B | 1 | 3 D 4 B |
| 8 | D 0 B 4 | 0 | D 3 B 4 |

## Matching

The array is point-symmetric about its centre: a unit at row r and column c has a twin of the same group at row 15 - r and column 3 - c. A linear gradient of threshold or oxide across the array then moves every group's current by the same share, and the binary ratios hold.

| Devices | Units | Centroid from the array's centre (unit pitches, rows and columns) | Units in the outer columns |
|---|---|---|---|
| diode, groups 4, 3, 2 | 16, 16, 8, 4 | on the centre | half |
| group 1 | 2 | on the centre | both |
| balance feed | 15 | 0.03, 0.03 | 8 |
| group 0 | 1 | 0.5, -0.5: a single unit cannot sit on the centre of an even array, so it is one of the four middle units, and its twin is the half unit's upper device | none |
| half unit, L and U | 1 and 1 | side by side in row 7, next to the centre, so that their middle node needs no track | none |

The diode and group 4 have one unit in every row, and each of them has four units in every column, so the reference current averages the array as the largest group does. Every group but group 1 has as many units in the outer columns as in the inner ones, so the row-end dummies' edge affects all of them alike.

Each row ends in a dummy with every terminal on vss, so that the outer units have a neighbour like the inner ones; LVS and the finger merge drop them as shorted. The dummies are 0.5 um by 4 um, not a whole unit: a unit sees only the near edge of its neighbour (the shared ring and the source column), and dummies of 12 um would make the array 81 um wide. The four columns keep the block inside the 80 um column.

## Wiring

| Net | Wiring |
|---|---|
| unit_gate | each row's gate strips joined by one Metal2 line; a Metal3 spine over the left dummies joins the rows and runs down to the channel track, to Xpass's drain. Each diode unit's drain goes up to its row's gate line in Metal2. |
| group4 to group0, group_half, balance_gate | from each unit's drain a Metal2 stub goes down to its net's Metal3 track under the row; each track spans its units and its net's Metal4 spine. The spines rise over the array's right end, the six group spines from their switch drains and balance_gate's from the balance pair's gate line |
| half_middle | a Metal2 bridge from L's drain to U's source across their shared ring |
| vss | every unit's source on its ring through Metal1; a Metal1 strip joins the rows' left rings and runs down over Xsink's ring to the rail under the bottom row, which takes the bottom row's NMOS rings and the resistor's ring |
| vdd, reference_drain, reference_gate, iout | Metal3 tracks in the channel; a device's gate reaches its track through a Metal4 stub |

Because the spines now stand over the array's last column instead of past its end, a row's track may have units on both sides of its spine; the script runs each track from its leftmost unit to the farther of its rightmost unit and its spine.

The resistor is 24 straight segments, the kit's rppd cell turned a quarter turn so that the segments lie along the array, one above the other. Metal1 joins their ends alternately at the right and the left; with an even count both terminals are at the left end. Segment 23, the top one, lies under the channel and drops in Metal2 onto vdd; segment 0, the bottom one, rises in Metal2 1.5 um further right to reference_gate. A Metal1 strip joins the ring's top edge to the vss rail at the left end.

| Resistor figure | Value |
|---|---|
| segment length | 60.15 um, 0.5 um wide |
| resistance of one contact head (kit model, rzspec over w) | 70 Ohm |
| body at tt | 507.8 Ohm/um |
| heads beyond the schematic's one pair | 23 pairs, 3220 Ohm, the body of 6.34 um |
| segment length from that | (1450 - 6.34) / 24 = 60.15 um |

With these lengths the drawn resistor has the schematic's resistance at tt. The corners scale the body and not the heads, whose share is 0.4%, so the drawn resistor moves from the schematic's by 0.4% of the body's corner shift; the spread row's steps (below) agree with the ten-segment resistor's within 0.02%. LVS merges the series segments and does not compare resistor bodies, so the schematic keeps one resistor of 1450 um.

The compensation capacitor is the kit's cap_cmim without a guard ring. Its Metal5 bottom plate (vdd) drops through Via4 and Via3 onto the vdd track, 4 um inside its left edge, where the track still runs; its TopMetal1 top plate (reference_drain) reaches a Metal5 island 0.9 um left of the bottom plate and climbs down to the reference_drain track, which runs from Xsink's drain to that island.

## Ports

| Port | Layer | Where |
|---|---|---|
| sink4, sink3, sink2, sink1, sink0, half | Metal2 | tabs up from each switch's gate, between the bottom row and the array |
| iout | Metal3 | channel track, under the balance pair and the switches |
| vbn | Metal2 | over Xsink's gate strip |
| vdd | Metal3 | channel track |
| vss | Metal1 | left end of the rail under the bottom row |

## Checks

`signoff run signoff/trim_dac.toml` runs the kit's KLayout DRC deck, LVS by Netgen against circuits/trim_dac.spice, capacitance extraction, the trim_spread bench on the extracted netlist at the three corners of the specification, and the planted fault. The figures are from one such run at commit fe1571b, which ended SIGNOFF PASS, and the same run at commit 4ef2000, before the redraw.

| Check or figure | Limit | tt | ss_cold | ff_hot | before (tt, ss_cold, ff_hot) |
|---|---|---|---|---|---|
| drc | no violation | none | | | none |
| lvs | match | 22 devices, 10 ports | | | 22 devices, 10 ports |
| area (trim_dac.area_um2) | | 5,297 um2 (65.6 by 80.7 um) | | | 6,562 um2 (147.1 by 44.6 um) |
| pex, wiring | | 634.4 fF | | | 892.3 fF |
| spread, largest over smallest step | 1.2 | 1.0005 | 1.0005 | 1.0005 | 1.0005 at each |
| smallest step (nA) | | 69.863 | 71.173 | 66.654 | 69.861, 71.163, 66.658 |
| largest step (nA) | | 69.900 | 71.210 | 66.689 | 69.895, 71.200, 66.693 |
| planted fault trim_group_short | caught | caught by spread | | | caught by spread |

The row has no mismatch, so it sees only what the layout does to the ratios: the steps agree within 0.05% everywhere.

The largest part of the wiring capacitance is still the gate lines on unit_gate against vss (281 fF; 16 lines of 56 um hold about the length of 8 lines of 114 um). The resistor's segment bodies have 131 fF to the substrate and their ring (133 fF before). The group tracks lost most of their coupling, because the rows are half as long and each track ends at its spine over the last column: balance_gate to group4 27.3 fF (75.0 before), group3 to group4 11.8 fF (48.2 before).

### The bench

benches/trim_spread.spice runs the extracted trim DAC alone. iout is held at 1.59978 V, node b's voltage with vin at 1.6 V and trim code 16 in the follower core's tracking bench. vbn comes from an ideal 5 uA into a kit NMOS diode of the bias block's sink diode geometry (w=12u l=12u ng=2). The group controls are voltage sources, the half unit off. The deck solves the operating point at each of the 32 codes, prints iout at each, and quits with 1 unless all 32 have solved. It then prints the smallest and largest step along the overall direction, and the spread. A smallest step of zero or against the direction reads as a spread of 1e6.

| Figure | Meaning |
|---|---|
| spread | largest step over smallest, the row's figure |
| smallest_step_na, largest_step_na | steps of the sunk current between successive codes, in nA, signed along the direction from code 0 to code 31 |

### Planted fault

tests/faults/trim_group_short.patch draws one unit of group 4 (row 0, column 3) as a dummy, so group 4 has 15 units. The [[fault]] entry in signoff/trim_dac.toml rebuilds the GDS with `make build/layout/trim_dac.gds`, and signoff re-extracts it and runs the spread row. In the run above the step from code 15 to 16 read -0.025 nA at tt and at ss_cold (spread 1e6) and +0.020 nA at ff_hot (spread 3301), and the fault was caught at every corner.

## The netlist that the channel benches simulate

Magic's netlist has one device a unit: 107 MOS fingers with the 32 dummies, the 24 resistor segments and the capacitor. `build/venv/bin/python scripts/merge_fingers.py build/extracted/trim_dac.spice build/extracted/trim_dac_merged.spice` reads the 107 fingers and writes 20 MOS devices. It drops the 32 shorted dummies and keeps the 25 other X lines (resistor segments and capacitor) as they are. Each group, the diode and the balance feed become one device of the schematic's width and finger count (group 4: w=8u, ng=16). Xhalf_upper and Xhalf_lower stay two devices, since they share no drain and source.

The trim bench simulates this merged netlist with the extracted follower (`signoff sim signoff/sabuf.toml trim --corner tt`, then `--corner ss_cold`), on the sources of commit fe1571b against commit 4ef2000:

| Corner | step_mv, least to largest (0.5 to 1.5) | reach_down_mv (12) | reach_up_mv (12) | before: step_mv, reach_down, reach_up |
|---|---|---|---|---|
| tt | 1.1416 to 1.1469 | 18.293 | 17.159 | 1.1416 to 1.1468, 18.293, 17.158 |
| ss_cold | 1.2088 to 1.2173 | 19.387 | 18.184 | 1.2086 to 1.2171, 19.385, 18.181 |

The model bench at tt (`signoff sim signoff/sabuf.toml model --corner tt`) reads trim_step_mv 1.1432, from 1.1412 to 1.1465, against 1.1431, from 1.1411 to 1.1464, before; its other figures are in layout_dac.md.

## Failures on the way

None in this redraw: the first build of the four-column script passed DRC, LVS, the spread row and the fault. The earlier failures of the trim DAC are in layout.md, with those of the other blocks.
