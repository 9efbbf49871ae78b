# Shifter and switch layout

You build the one-output level shifter, the level shifter, the line switch and the share switch with `make layout`. Each is a short Magic script in layout/ that places the kit's device generators through layout/devices.tcl and wires them by hand through the row helpers in layout/rows.tcl: devices in rows, a channel of Metal2 tracks under each row for its columns (and the gates of the row below), Metal3 spines for nets that span channels, and Metal4 links to the MIM plates and to a subcell's spines. layout/level_shift.tcl places the drawn level_shift_single as a read-only subcell, and layout/share_switch.tcl places the drawn level_shift, so `make` draws them in that order; each child writes build/layout/BLOCK.pins.tcl with its port rectangles for the parent.

| Block | Script | Configuration | Width (um) | Height (um) | Area (um2) | DRC | LVS |
|---|---|---|---|---|---|---|---|
| level_shift_single | layout/level_shift_single.tcl | signoff/level_shift_single.toml | 44.08 | 90.13 | 3973 | clean | matched |
| level_shift | layout/level_shift.tcl | signoff/level_shift.toml | 46.23 | 90.13 | 4167 | clean | matched |
| line_switch | layout/line_switch.tcl | signoff/line_switch.toml | 13.25 | 14.47 | 191 | clean | matched |
| share_switch | layout/share_switch.tcl | signoff/share_switch.toml | 60.76 | 90.13 | 5476 | clean | matched |

Areas are the bounding boxes that lvs reports (CELL.area_um2). Every device has the schematic's size. The share switch's schematic lost its two estimated wire capacitors (Cwire_gate, Cwire_gateb), which the drawn wires replace.

## Floor plans

| Block | Bottom to top |
|---|---|
| level_shift_single | XPleak upright at the left edge (its 80 um gate is longer than the block may be wide); right of it channel 1, row 1 (XNtrue, axis, XNcomp, then XNhold, XNnode, XNout), channel 2, row 2 (XPtrue, axis, XPcomp, then XPnode, XPout), channel 3, then XCout and XCrise one above the other; spines mid, vss, vdd, out at the right edge |
| level_shift | the one-output shifter as a subcell; the complement stage (XNmid, XPmid, XNoutb, XPoutb) in the free room above its plates and beside its leak device, XCoutb over that row; mid, vss and vdd rise on the subcell's spines; midb and outb spines at the right edge |
| line_switch | channel 1 (vss, fo, out, vdd), one row with XNpass (4 fingers of 4 um) and XPpass (4 fingers of 6 um), channel 2 (drive, driveb); even columns on fo, odd on out |
| share_switch | the level shifter as a subcell at the left; spines vss, vdd, gate, gateb right of it on Metal4 links to the shifter's spines; one row with XNpass and XPpass |

XPleak is drawn without the generator's gate contacts and 1 um inside its ring, with one poly contact of its own halfway up (Failures, below). The leak device sets the shifters' height; the block is narrow but mostly empty above its rows, which is where level_shift puts its complement stage.

## Matching

Each shifter's cross-coupled pair is mirrored about one vertical axis: XNtrue and XPtrue on the left, XNcomp and XPcomp at the mirrored places, sources at the outer edge, drains at the inner edge, and nodeb and node on two spines placed mirror-wise at the axis. Both latch nodes then see the same device and wiring capacitance from the pair, so the latch flips at the same pull-down current either way. XPleak and XNhold, which set the power-up state, are the schematic's own asymmetry and sit outside the pair. The complement stage of level_shift reuses the drawn single shifter unchanged, so both shifters share one latch layout.

## Rows on the blocks alone

Each configuration runs one bench on its block alone (benches/level_shift_single_delay.spice, benches/level_shift_delay.spice, benches/line_switch_ron.spice, benches/share_switch_ron.spice), extracted. The shifters drive a line switch's gate load (the kit's devices at the line switch's sizes, channel held at 1.6 V), from ideal dvdd-level inputs with 2 ns edges.

| Row (limit) | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|
| level_shift_single delay (5 ns) | 4.68 | 6.32 | 4.21 | missed at ss_cold |
| level_shift delay (5 ns) | 5.00 | 6.65 | 4.50 | missed at ss_cold |
| line_switch ron (500 Ohm) | 213 | 229 | 166 | met |
| share_switch ron (2000 Ohm) | 1081 | 1118 | 873 | met |

Each row is `signoff run signoff/BLOCK.toml` on the sources of commit 40c783a. The schematic of level_shift_single reads 4.44 ns at ss_cold on the same bench (`signoff sim signoff/level_shift_single.toml level_shift_single_delay --corner ss_cold --schematic`).

## The channel with the drawn blocks

signoff/sabuf.toml gives each of the four cells its layout key; the line switch takes its merged netlist (build/extracted/line_switch_merged.spice), the others signoff's own extraction. Each figure is one `signoff sim signoff/sabuf.toml BENCH --corner CORNER` on the sources of commit 40c783a, against the schematic figures of the channel's rows.

| Bench, corner | Figure | Schematic | Extracted |
|---|---|---|---|
| level_shift, ss_cold | delay_ns (level_shift_delay, at most 5) | 4.06 | 6.06 (missed; delay_outb_fall 6.06, delay_rise 5.85, delay_single_rise 5.73) |
| level_shift, ss_cold | swing_v, idle_na | | 3.3, 95.0 (met) |
| switch, ss_cold | ron_max_ohm (switch_ron, at most 500) | 229 | 229 |
| switch, ss_cold | share_ron_max_ohm (share_ron, at most 2000) | 1118 | 1118 |
| powerup, tt | overlap_ns, tramp 1 us and 1 ms (powerup_overlap, 0) | 0 | 30.6 at 1 us (missed), 0 at 1 ms |
| powerup, tt | switch_on_ns (powerup_switch, 0) | 0 | 0 |
| powerup, tt | share_on_ns (powerup_share, 0) | 0 | 37.1 at 1 us (missed), 0 at 1 ms |
| channel, tt | err_max_mv (function_typical, at most 8) | 1.12 | 1.17 |

The channel at tt took 120.3 s of user time with the four blocks extracted against 108.8 s with them as schematics, 11% more (`time signoff sim ... channel --corner tt`, one run each, one after the other on the same machine; the schematic run used signoff/sabuf.toml of commit 81d66fa, copied to build/). The channel holds 14 shifters.

## Failures

| Failure | Cause | Fix |
|---|---|---|
| drc: M1.b and M1.d at XPleak from the kit's generator | for a 0.15 um finger the generator's gate contact strip lies 0.145 um from the drain pads (0.18 um asked), and the pads are 0.042 um2 | XPleak drawn without gate contacts, its ring 1 um out, one poly contact of its own; Metal1 added over both pads |
| drc: Cnt.d at that poly contact | the painted contact's poly ended at the cut in the long direction | poly painted 0.1 um around the contact first |
| level_shift_single delay 7.0 ns at ss_cold extracted, 4.4 ns on the schematic | node, which rises through the weak XPcomp, ran beside nodeb (6.1 fF, falling as node rises) and mid beside out (6.0 fF) in the channels | node kept off every track that moves against it (empty slots, rails between), the axis spines 1.4 um apart: 6.3 ns. Still missed: node carries about 9 fF to vss and 2.6 fF to vdd over four channels, which the row layout cannot shorten |
| powerup_overlap and powerup_share missed at tt with a 1 us ramp | not yet traced; the power-up state rests on ratios of XCrise to node's coupling to vdd, which the drawn wiring changes (nodeb has 10 fF to vss, node 2.6 fF to vdd) | open |

## Not done

The shifters miss level_shift_delay at ss_cold and the power-up rows at tt with the 1 us ramp; a tighter latch (node and nodeb on short local wires, the buffers next to the pair) is the next step. The power-up bench was run at tt only, and ss_cold and ff_hot of the channel's powerup, channel, static, codes and share benches were not run with the drawn blocks.
