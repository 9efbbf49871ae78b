# Trim DAC layout

You build the trim DAC (circuits/trim_dac.spice, doc/notes/trim.md) with `make build/layout/trim_dac.gds`. layout/trim_dac.tcl places the kit's Magic device generators and draws the wiring between them by hand, and writes build/layout/trim_dac.gds. `signoff extract signoff/trim_dac.toml trim_dac` then writes build/extracted/trim_dac.spice. Neither file is committed. The script needs build/venv (`make venv`): KLayout adds the resistor's EXTBlock layer to the GDS after Magic writes it (Failures, below).

## Floor plan

| Part | Where | Devices |
|---|---|---|
| unit array | 8 rows of 8 units between a dummy at each row end, 134 um by 22 um from (-13.4, 0) | the 64 unit-geometry devices: Xdiode's 16 fingers, groups 4 to 0, Xhalf_upper and Xhalf_lower, Xbalance_feed's 15 fingers |
| bottom row, under the array | from the left: Xsink; Xreference and Xpass; the balance pair; the six switches | Xsink, Xreference, Xpass, Xbalance_source, Xbalance_diode, Xswitch4 to Xswitch0, Xswitch_half |
| channel, under the bottom row | five Metal3 tracks and the Metal1 vss rail | unit_gate, reference_drain, reference_gate, vdd, iout |
| under the channel, along the array | 10 horizontal rppd segments in one guard ring, 147.1 um by 10.8 um from (-14.2, -22.6); the top three lie under the channel's tracks | Xresistor |
| over the resistor, the channel and the middle of the bottom row | MIM between Metal5 and TopMetal1, 15 um square from (30.6, -17.4), between Xpass and the balance pair and off the unit array | Xcompensation |

Each unit is one finger of 0.5 um by 12 um in the kit generator's guard ring. Neighbouring rings overlap exactly (13.4 um pitch), so every unit has the same surroundings, and the rows are 2.8 um apart, where their thick-oxide layers overlap and four Metal3 tracks fit under each row. The array, bottom (row 0) to top, with D the diode, 4 to 0 the groups, B the balance feed, and L and U the half unit's lower and upper device:

| Row | Columns 0 to 7 |
|---|---|
| 7 | D 4 B 2 3 B 4 D |
| 6 | 4 D 1 B B 3 D 4 |
| 5 | B 4 D 3 2 D 4 B |
| 4 | 4 D 3 0 B B D 4 |
| 3 | 4 D B L U 3 D 4 |
| 2 | B 4 D 2 3 D 4 B |
| 1 | 4 D 3 B B 1 D 4 |
| 0 | D 4 B 3 2 B 4 D |

## Matching

The array is point-symmetric about its centre: a unit at row r and column c has a twin of the same group at row 7 - r and column 7 - c. A linear gradient of threshold or oxide across the array then moves every group's current by the same share, and the binary ratios hold.

| Devices | Units | Centroid from the array's centre (unit pitches, rows and columns) |
|---|---|---|
| diode, groups 4, 3, 2, 1 | 16, 16, 8, 4, 2 | on the centre |
| balance feed | 15 | 0.03, 0.03 |
| group 0 | 1 | 0.5, -0.5: a single unit cannot sit on the centre of an even array, so it is one of the four middle units, and its twin is a balance unit |
| half unit, L and U | 1 and 1 | side by side in row 3, next to the centre, so that their middle node needs no track |

The diode's 16 units are spread over all eight rows, two a row, so the reference current averages the array as the groups do. The dummies have every terminal on vss, so that the outer units have a neighbour like the inner ones; LVS and the finger merge drop them as shorted.

## Wiring

| Net | Wiring |
|---|---|
| unit_gate | each row's gate strips joined by one Metal2 line; a Metal3 spine over the left dummies joins the rows and runs down to the channel track, to Xpass's drain. Each diode unit's drain goes up to its row's gate line in Metal2. |
| group4 to group0, group_half, balance_gate | from each unit's drain a Metal2 stub goes down to its net's Metal3 track under the row; each track runs right to its net's Metal4 spine at the array's right end, which comes down onto the net's switch drain (balance_gate: onto the balance pair's gate line) |
| half_middle | a Metal2 bridge from L's drain to U's source across their shared ring |
| vss | every unit's source on its ring through Metal1; a Metal1 strip joins the rows' left rings and runs down to the rail under the bottom row, which takes the bottom row's NMOS rings and the resistor's ring |
| vdd, reference_drain, reference_gate, iout | Metal3 tracks in the channel; a device's gate reaches its track through a Metal4 stub |

The resistor is 10 straight segments of 144.75 um, the kit's rppd cell turned a quarter turn so that the segments lie along the array, one above the other. Metal1 joins their ends alternately at the right and the left, so both terminals are at the left end. Segment 9, the top one, lies between the reference_gate and vdd tracks and drops in Metal2 onto vdd; segment 0, the bottom one, rises in Metal2 1.5 um further right to reference_gate. A Metal1 strip joins the ring's top edge to the vss rail at the left end. The ring's top edge is 1 um under the n-wells of the bottom row's PMOS devices.

| Resistor figure | Value |
|---|---|
| segment length | 144.75 um, 0.5 um wide |
| resistance of one contact head (kit model, rzspec over w) | 70 Ohm |
| body at tt | 507.8 Ohm/um |
| heads beyond the schematic's one pair | 9 pairs, 1260 Ohm, the body of 2.48 um |
| segment length from that | (1450 - 2.48) / 10 = 144.75 um |

With these lengths the drawn resistor has the schematic's resistance at tt, and within 0.03% at ss_cold and ff_hot, where the corners scale the body and not the heads (ngspice on the kit's rppd alone: 736.46 kOhm at tt against 736.47 kOhm for the schematic's 1450 um and for the former 50 segments of 28.73 um). LVS merges the series segments and does not compare resistor bodies, so the schematic keeps one resistor of 1450 um.

The compensation capacitor is the kit's cap_cmim without a guard ring. It lies over the resistor, the channel and the empty middle of the bottom row, and stays off the unit array, which keeps the same metal above all its units. Its Metal5 bottom plate (vdd) drops through Via4 and Via3 onto the vdd track; its TopMetal1 top plate (reference_drain) reaches a Metal5 island 0.9 um left of the bottom plate and climbs down to the reference_drain track, which runs from Xsink's drain to that island.

## Ports

| Port | Layer | Where |
|---|---|---|
| sink4, sink3, sink2, sink1, sink0, half | Metal2 | tabs up from each switch's gate, between the bottom row and the array |
| iout | Metal3 | channel track, under the balance pair and the switches |
| vbn | Metal2 | over Xsink's gate strip |
| vdd | Metal3 | channel track |
| vss | Metal1 | left end of the rail under the bottom row |

## Checks

`signoff run signoff/trim_dac.toml -j 2` runs the kit's KLayout DRC deck, LVS by Netgen against circuits/trim_dac.spice, capacitance extraction, the trim_spread bench on the extracted netlist at the three corners of the specification, and the planted fault. The figures below are from one such run with the 10-segment resistor, which ended SIGNOFF PASS; the last column gives the run before it, with the 50-segment resistor to the left of the array.

| Check or figure | Limit | tt | ss_cold | ff_hot | 50 segments (tt, ss_cold, ff_hot) |
|---|---|---|---|---|---|
| drc | no violation | none | | | none |
| lvs | match | 22 devices, 10 ports | | | 22 devices, 10 ports |
| area (trim_dac.area_um2) | | 6562 um2 (147.1 by 44.6 um) | | | 7077 um2 (191.2 by 37.0 um) |
| pex, wiring | | 892.3 fF | | | 905.7 fF |
| spread, largest over smallest step | 1.2 | 1.0005 | 1.0005 | 1.0005 | 1.0005 at each |
| smallest step (nA) | | 69.861 | 71.163 | 66.658 | 69.859, 71.185, 66.637 |
| largest step (nA) | | 69.895 | 71.200 | 66.693 | 69.894, 71.221, 66.673 |
| planted fault trim_group_short | caught | caught by spread | | | caught by spread |

The row has no mismatch, so it sees only what the layout does to the ratios: the steps agree within 0.05% everywhere. The schematic gives the same spread, and steps of 69.860 to 69.895 nA at tt, 71.157 to 71.191 nA at ss_cold and 66.662 to 66.697 nA at ff_hot (`signoff sim signoff/trim_dac.toml trim_spread --corner tt,ss_cold,ff_hot --schematic`). The extracted steps are within 0.001 nA of the schematic's at tt and within 0.01% at ss_cold and ff_hot, against 0.04% with 50 segments: the corners do not scale the contact heads with the body, and 10 segments have 80 heads fewer.

The largest parts of the wiring capacitance are the gate lines on unit_gate against vss (284 fF, a third more than the 1 pF of unit gates on that net), the bodies of the resistor's segments against the substrate and their ring (133 fF), and the neighbouring Metal3 tracks of the group nets (balance_gate to group4 75 fF, group3 to group4 48 fF, group2 to group3 39 fF). Magic's netlist gives each segment's body a node of its own that only capacitors join: 10 such nodes now, 50 before. The channel's tracks over the top segments add 1.1 fF from iout to the bodies and 3.1 fF from vdd (track and capacitor plate).

One trim_spread run takes 2.7 s of CPU at tt, 4.1 s at ss_cold and 2.6 s at ff_hot, against 4.2, 8.6 and 4.3 s for the 50-segment netlist (ngspice alone on copies of the run folder's deck, one thread, the two netlists side by side).

### The bench

benches/trim_spread.spice runs the extracted trim DAC alone. iout is held at 1.59978 V, node b's voltage with vin at 1.6 V and trim code 16 in the follower core's tracking bench (`signoff sim signoff/core.toml tracking --corner tt`, extracted follower, v(b) printed at the 1.6 V point). vbn comes from an ideal 5 uA into a kit NMOS diode of the bias block's sink diode geometry (w=12u l=12u ng=2). The group controls are voltage sources, the half unit off. The deck solves the operating point at each of the 32 codes, prints iout at each, and quits with 1 unless all 32 have solved. It then prints the smallest and largest step along the overall direction, and the spread. A smallest step of zero or against the direction reads as a spread of 1e6.

| Figure | Meaning |
|---|---|
| spread | largest step over smallest, the row's figure |
| smallest_step_na, largest_step_na | steps of the sunk current between successive codes, in nA, signed along the direction from code 0 to code 31 |

### Planted fault

tests/faults/trim_group_short.patch draws one unit of group 4 (row 0, column 1) as a dummy, so group 4 has 15 units. The [[fault]] entry in signoff/trim_dac.toml rebuilds the GDS with `make build/layout/trim_dac.gds`, and signoff re-extracts it and runs the spread row. In the run above the step from code 15 to 16 read -0.025 nA at tt and at ss_cold (spread 1e6) and +0.020 nA at ff_hot (spread 3302), and the fault was caught at every corner.

## The netlist that the channel benches simulate

Magic's netlist has one device a unit: 91 MOS fingers with the 16 dummies, the 10 resistor segments and the capacitor. `build/venv/bin/python scripts/merge_fingers.py build/extracted/trim_dac.spice build/extracted/trim_dac_merged.spice` reads 91 fingers and writes 20 MOS devices. It drops the 16 shorted dummies and keeps the 11 other X lines (resistor segments and capacitor) as they are; with 50 segments it kept 51. Each group, the diode and the balance feed become one device of the schematic's width and finger count (group 4: w=8u, ng=16). Xhalf_upper and Xhalf_lower stay two devices, since they share no drain and source.

| Channel run at tt, extracted and merged trim DAC | 10 segments | 50 segments |
|---|---|---|
| CPU, mean of three runs (s) | 59.8 | 63.7 |
| err_max_mv | 1.84933 | 1.84932 |
| ratio | 0.500053 | 0.500053 |
| vin_kick_mv | 28.810 | 28.816 |

The 10-segment column is `signoff sim signoff/sabuf.toml channel --corner tt`, with every other block as in that configuration; the 50-segment column is the same run folder's deck with the former merged trim DAC in its place. The CPU times are ngspice alone on the two decks, run side by side three times, one thread each; the figures are scripts/post.py's on each deck's waveform.

## Failures on the way

The failures met while drawing the trim DAC are in layout.md, with those of the other blocks.
