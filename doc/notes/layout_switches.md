# Shifter and switch layout

You build the one-output level shifter, the level shifter, the line switch and the share switch with `make layout`. Each is a short Magic script in layout/ that places the kit's device generators through layout/devices.tcl and wires them by hand through the row helpers in layout/rows.tcl: devices in rows, a channel of Metal2 tracks under each row for its columns (and the gates of the row below), Metal3 spines for nets that span channels, and Metal4 links to the MIM plates and to a subcell's spines. layout/level_shift.tcl places the drawn level_shift_single as a read-only subcell, and layout/share_switch.tcl places the drawn level_shift, so `make` draws them in that order; each child writes build/layout/BLOCK.pins.tcl with its port rectangles for the parent.

| Block | Script | Configuration | Width (um) | Height (um) | Area (um2) | DRC | LVS |
|---|---|---|---|---|---|---|---|
| level_shift_single | layout/level_shift_single.tcl | signoff/level_shift_single.toml | 44.23 | 91.13 | 4031 | clean | matched |
| level_shift | layout/level_shift.tcl | signoff/level_shift.toml | 46.38 | 91.13 | 4227 | clean | matched |
| line_switch | layout/line_switch.tcl | signoff/line_switch.toml | 13.25 | 14.47 | 191 | clean | matched |
| share_switch | layout/share_switch.tcl | signoff/share_switch.toml | 60.91 | 91.13 | 5551 | clean | matched |

Areas are the bounding boxes that lvs reports (CELL.area_um2), from `signoff run signoff/BLOCK.toml` on commit 3bec2d1. Every device has the schematic's size; XNtrue and XNcomp are 4 um wide since that commit (Design failures, below). The share switch's schematic lost its two estimated wire capacitors (Cwire_gate, Cwire_gateb), which the drawn wires replace.

## Floor plans

| Block | Bottom to top |
|---|---|
| level_shift_single | XPleak upright at the left edge (its 80 um gate is longer than the block may be wide); right of it channel 1, row 1 (XNhold, XNtrue, axis, XNcomp, XNnode, mid spine, XNout), channel 2, row 2 (XPtrue, axis, XPcomp, XPnode, mid spine, XPout), channel 3 with the latch gates just above XPnode, channel 4 with XPout's gate above XPout; XCrise over the latch with its top-plate pad on the nodeb spine, XCout above the rows; spines out, vss, vdd at the right edge |
| level_shift | the one-output shifter as a subcell; the complement stage (XNmid, XPmid, XNoutb, XPoutb) in the free room just above its plates and beside its leak device, XCoutb over that row; mid, vss and vdd rise on the subcell's spines; midb and outb spines at the right edge |
| line_switch | channel 1 (vss, fo, out, vdd), one row with XNpass (4 fingers of 4 um) and XPpass (4 fingers of 6 um), channel 2 (drive, driveb); even columns on fo, odd on out |
| share_switch | the level shifter as a subcell at the left; spines vss, vdd, gate, gateb right of it on Metal4 links to the shifter's spines; one row with XNpass and XPpass |

XPleak is drawn without the generator's gate contacts and 1 um inside its ring, with one poly contact of its own halfway up (Failures, below). The leak device sets the shifters' height; the block is narrow but mostly empty above its rows, which is where level_shift puts its complement stage.

## Matching

Each shifter's cross-coupled pair is mirrored about one vertical axis: XNtrue and XPtrue on the left, XNcomp and XPcomp at the mirrored places, sources at the outer edge, drains at the inner edge, and nodeb and node on two spines placed mirror-wise at the axis; the NMOS pair sits closer to the axis than the wider PMOS pair, each pair still mirrored. Both latch nodes then see the same device and wiring capacitance from the pair, so the latch flips at the same pull-down current either way. XPleak and XNhold, which set the power-up state, are the schematic's own asymmetry and sit outside the pair. The complement stage of level_shift reuses the drawn single shifter unchanged, so both shifters share one latch layout.

## Rows on the blocks alone

Each configuration runs one bench on its block alone (benches/level_shift_single_delay.spice, benches/level_shift_delay.spice, benches/line_switch_ron.spice, benches/share_switch_ron.spice), extracted. The shifters drive a line switch's gate load (the kit's devices at the line switch's sizes, channel held at 1.6 V), from ideal dvdd-level inputs with 2 ns edges.

| Row (limit) | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|
| level_shift_single delay (5 ns) | 4.68 | 6.32 | 4.21 | missed at ss_cold |
| level_shift delay (5 ns) | 5.00 | 6.65 | 4.50 | missed at ss_cold |
| line_switch ron (500 Ohm) | 213 | 229 | 166 | met |
| share_switch ron (2000 Ohm) | 1081 | 1118 | 873 | met |

Each row is `signoff run signoff/BLOCK.toml` on the sources of commit 40c783a. The schematic of level_shift_single read 4.44 ns at ss_cold on the same bench (`signoff sim signoff/level_shift_single.toml level_shift_single_delay --corner ss_cold --schematic`), 0.56 ns inside the limit.

With the latch on short wires and XNtrue and XNcomp at 4 um (commit 3bec2d1, `signoff run signoff/BLOCK.toml`, one block at a time, extracted; each run signed off, DRC clean and LVS matched):

| Row (limit) | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|
| level_shift_single delay (5 ns) | 3.66 | 4.33 | 3.37 | met |
| level_shift delay (5 ns) | 3.94 | 4.63 | 3.64 | met |
| line_switch ron (500 Ohm) | 213 | 229 | 166 | met |
| share_switch ron (2000 Ohm) | 1081 | 1118 | 873 | met |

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

With the latch on short wires and XNtrue and XNcomp at 4 um (commit 3bec2d1, extracted):

| Bench, corner | Figure | Schematic | Extracted |
|---|---|---|---|
| level_shift, ss_cold | delay_ns (level_shift_delay, at most 5) | 3.05 | 4.13 (met; delay_outb_fall 4.13, delay_rise 3.91, delay_single_rise 3.83) |
| level_shift, ss_cold | swing_v, idle_na | | 3.3, 95.0 (met) |
| powerup, tt | overlap_ns, switch_on_ns, share_on_ns at 1 us and 1 ms | 0 | 0 (met); largest off gate 0.29 V at 1 us |
| powerup, ss_cold | the same | | 0 (met); largest off gate 0.31 V at 1 us |
| powerup, ff_hot | the same | | 0 (met); largest off gate 0.25 V at 1 us |

The schematic figure is `signoff sim signoff/sabuf.toml level_shift --corner ss_cold --schematic`; the others are `signoff sim signoff/sabuf.toml level_shift --corner ss_cold` and `signoff sim signoff/sabuf.toml powerup --corner CORNER`, run one at a time. A gate counts as on 0.4 V past its off level (scripts/powerup.py). The switch and channel benches were not run again after commit 3bec2d1: the line switch is unchanged and the share switch reads the same on-resistance alone.

On commit 40c783a the channel at tt took 120.3 s of user time with the four blocks extracted against 108.8 s with them as schematics, 11% more (`time signoff sim ... channel --corner tt`, one run each, one after the other on the same machine; the schematic run used signoff/sabuf.toml of commit 81d66fa, copied to build/). The channel holds 14 shifters.

## Failures

| Failure | Cause | Fix |
|---|---|---|
| drc: M1.b and M1.d at XPleak from the kit's generator | for a 0.15 um finger the generator's gate contact strip lies 0.145 um from the drain pads (0.18 um asked), and the pads are 0.042 um2 | XPleak drawn without gate contacts, its ring 1 um out, one poly contact of its own; Metal1 added over both pads |
| drc: Cnt.d at that poly contact | the painted contact's poly ended at the cut in the long direction | poly painted 0.1 um around the contact first |
| level_shift_single delay 7.0 ns at ss_cold extracted, 4.4 ns on the schematic | node, which rises through the weak XPcomp, ran beside nodeb (6.1 fF, falling as node rises) and mid beside out (6.0 fF) in the channels | node kept off every track that moves against it (empty slots, rails between), the axis spines 1.4 um apart: 6.3 ns, still missed (next section) |

## Design failures

| Miss (commit 40c783a) | Cause, from runs | Fix (commit 3bec2d1) |
|---|---|---|
| level_shift_single delay 6.32 ns, level_shift 6.65 ns, the channel's level_shift_delay 6.06 ns, all at ss_cold (limit 5) | The slow edge waits for nodeb to fall, through XNtrue with 1.08 V of gate drive, before XPcomp lifts node. Dropping each net's wiring capacitors from the extracted netlist of level_shift_single: 6.32 ns as drawn, 4.88 without node's, 5.17 without nodeb's, 6.14 without mid's, 4.09 without any. node carried 9.1 fF to vss, 2.6 fF to vdd and 2.2 fF to nodeb over four channels and a 31 um spine; nodeb 10.2 fF to vss, its spine climbing 49 um to XCrise | Layout: buffers beside the pair, the NMOS pair 0.5 um outside the axis spines, XNhold at the true side's outer edge, one shared track per net in channel 2, the latch gates in a channel of their own under the top of XPout, XCrise's top-plate pad on the nodeb spine. node then has 5.2 fF to vss and 2.2 fF to vdd, nodeb 7.4 fF to vss: 5.74 ns, still missed, since the schematic had only 0.56 ns to spare and each latch node still carries about 7 fF of wire and device metal across two rows. Circuit: XNtrue and XNcomp from 2 to 4 um (reason beside the devices): 4.33 ns, level_shift 4.63 ns, the channel's row 4.13 ns |
| powerup_overlap 30.6 ns and powerup_share 37.1 ns at tt with a 1 us ramp (limit 0) | Not the latch: every shifter kept node low. Near vdd = 0.85 V mid sat at 0.3 V, held down by 17.5 fF of wiring to vss in level_shift (the mid spine ran 30 um up to the complement stage), so XPout turned on before XPnode lifted mid and out reached 0.46 V for about 30 ns. In the power-up deck, out peaked at 0.46 V as drawn, 0.16 V with mid's wiring capacitors dropped, 0.09 V with all of them | Layout: mid spine between the latch's buffers and the output buffer, complement stage of level_shift just above the one-output shifter's plates (mid 10.0 fF to vss): 0 ns at tt, ss_cold and ff_hot, the largest off gate 0.31 V |

## Not done

The leak device is still drawn upright, so the shifters stay 91 um tall (1 um more than before, for an empty slot in channel 1); a folded leak device was not tried. The channel's switch, channel, static, codes and share benches were not run again after commit 3bec2d1, and the channel bench's CPU time above is from commit 40c783a.
