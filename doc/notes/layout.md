# Layout

Every analog block of the channel is drawn, each by a short Magic script in layout/ that places the kit's device generators and wires them by hand, with no router. The helpers that the scripts source are in layout/devices.tcl (the generator's measured geometry, device placement, tracks and vias) and layout/rows.tcl (rows of devices, track channels and spines). `make layout` writes each block's GDS into build/layout/ and its extracted netlist into build/extracted/; neither is committed. Each block has a sign-off configuration of kind analog that runs the kit's KLayout DRC deck, LVS by Netgen against the block's circuits file, capacitance extraction and one short row on the block alone, and signoff/sabuf.toml simulates every drawn block extracted in every bench, mismatch runs included. Every block is at most 80 um wide, so one column of 80 um holds the channel.

| Block | Script | Configuration | Width by height (um) | Area (um2) | Row on the block alone | Note |
|---|---|---|---|---|---|---|
| follower core | layout/follower.tcl | signoff/core.toml | 76.46 by 109.71 | 8388 | tracking, at most 3 mV | this note |
| DAC | layout/dac.tcl | signoff/dac.toml | 77.00 by 193.20 | 14876 | ratio at code 16 into the follower's vin load, 0.496 to 0.504 | layout_dac.md |
| trim DAC | layout/trim_dac.tcl | signoff/trim_dac.toml | 65.61 by 80.73 | 5297 | largest over smallest step, at most 1.2 | layout_trim_dac.md |
| comparator | layout/comparator.tcl | signoff/comparator.toml | 75.89 by 137.71 | 10451 | no wrong decision at plus and minus 2 mV | layout_comparator.md |
| bias | layout/bias.tcl | signoff/bias.toml | 79.0 by 252.2 | 19924 | degeneration voltage over kT/q, 2.35 to 2.55 | layout_bias.md |
| one-output level shifter | layout/level_shift_single.tcl | signoff/level_shift_single.toml | 44.23 by 91.13 | 4031 | delay, at most 5 ns | layout_switches.md |
| two-output level shifter | layout/level_shift.tcl | signoff/level_shift.toml | 46.38 by 91.13 | 4227 | delay, at most 5 ns | layout_switches.md |
| line switch | layout/line_switch.tcl | signoff/line_switch.toml | 13.22 by 14.47 | 191 | on-resistance, at most 500 Ohm | layout_switches.md |
| share switch with its shifter | layout/share_switch.tcl | signoff/share_switch.toml | 60.91 by 91.13 | 5551 | on-resistance, at most 2000 Ohm | layout_switches.md |

The sizes are the bounding boxes that `make plots` prints (scripts/layout_plot.py on the GDS of `make layout` at the commit that added this table); lvs reports the same areas (CELL.area_um2). `make plots` also draws the blocks at one scale into doc/layout.png. The failures met while drawing each block are at the end of this note and in each block's note.

| Block in the channel | Netlist that signoff/sabuf.toml simulates |
|---|---|
| follower, trim DAC, comparator, bias, line switch | Magic's netlist with the parallel fingers of each device merged (build/extracted/BLOCK_merged.spice, scripts/merge_fingers.py), signoff's match against the schematic first |
| DAC, both level shifters, share switch | signoff's own extraction of the block's GDS; their devices have one finger each, and the planted fault dac_c1_small, a patch of layout/dac.tcl, reaches the simulation only this way |

The routes between the blocks are not drawn (the column is not assembled), so the channel keeps its estimated wire loads on the lines between blocks: bias lines, level shifter outputs and the comparator output (circuits/sabuf_channel.spice).

## Follower

You build the follower core (M1 to M4, Pa, Nc, Po and the kick capacitor on node c) with `make layout`. layout/follower.tcl writes build/layout/follower.gds, and `signoff extract signoff/core.toml follower` then writes build/extracted/follower.spice. The cell is 76.46 um wide, so it fits a column of 80 um.

### Floor plan

The rows stack bottom to top in one column; the nets that leave a row run on Metal3 spines at the left edge, a, b, c, fo and vss from left to right at a 2 um pitch.

| Row | Devices, left to right | Wells |
|---|---|---|
| 1 | dummy, M1, M2, dummy | one n-well each on node a |
| 2 | dummy, M2, M1, dummy | one n-well each on node a |
| 3 | dummy, M3, M4, dummy | M3 on fo, M4 on b, dummies on fo |
| 4 | dummy, M4, M3, dummy | as row 3 |
| 5 | Nc | substrate, its own tap ring on vss |
| 6 | Pa | one VDD well with Po |
| 7 | Po | the same VDD well |

Rows 1 and 2 hold M1 and M2 as a cross-coupled quad: each device's two halves sit on a diagonal, so both share one centroid. Rows 3 and 4 do the same for M3 and M4. Neighbouring wells are 2 um apart, sideways and between rows.

| Device | Drawn as | Schematic |
|---|---|---|
| M1, M2, M3, M4 | two halves of 4 fingers, 15 um by 4 um, each half in its own n-well, one half in each of its two rows | w=120u l=4u ng=8 |
| dummies | one finger, 15 um by 4 um, every terminal on its ring, at both ends of rows 1 to 4 | not in the schematic |
| Pa | 10 fingers, 6 um by 4 um | w=60u l=4u ng=10 |
| Po | 5 fingers, 6 um by 4 um, above Pa | w=30u l=4u ng=5 |
| Nc | 5 fingers, 6 um by 12 um | w=30u l=12u ng=5 |
| kick capacitor | cap_cmim, 26 um by 26 um, over Nc, the right of Pa and the free space right of Po | Xkick, w=26u l=26u |

Every device has the generator's guard ring, which is its well tie; a Metal1 strip joins the ring to the device's outer source columns, so each well sits on its own source. Nc and Po have an odd finger count and end on a drain column, so their rings tie at column 0 only. The dummies sit on the source net of their row's devices (a in rows 1 and 2, fo in rows 3 and 4), so LVS drops them as shorted.

### Wiring

Inside a row, horizontal Metal2 tracks pick up the source and drain columns through Via1, one track a net, and each track ends on its spine through Via2.

| Rows | Tracks, bottom to top | Gates |
|---|---|---|
| 1, 2 | vss, a, b | M2 through a Metal3 jumper down to b; M1 up to a vin bus above the row |
| 3, 4 | fo, vss, c, b | one Metal2 line over the row's gate strips to the c spine |
| 5 | c, vss | a Metal2 line over Nc's gate strip (vbn) |
| 6, 7 | drain (a for Pa, fo for Po), vdd | a Metal2 line over each gate strip (vbp) |

The two vin buses end right of rows 1 and 2 on one Metal3 link, so vin has no spine of its own. Po's vdd track and gate line run on right of Po to two Metal3 links down to Pa's vdd track and gate line.

The kick capacitor is the kit's cap_cmim generator (without its guard ring, which would make it a cap_rfcmim). Its MIM lies between Metal5 and TopMetal1, above all the wiring, so it sits over rows 5 to 7 and takes no area of its own; it stays off the matched pairs so that they keep the same metal above them.

| Plate | Net | Wiring |
|---|---|---|
| bottom, Metal5 (27.2 um square) | vss | Via4, Metal4, Via3, Metal3 and Via2 in steps down to Nc's vss track, at the plate's left edge |
| top, TopMetal1 | c | a TopMetal1 strip to a Metal5 island 0.9 um left of the bottom plate, then Via4, Metal4, Via3, Metal3 and Via2 down to Nc's c track |

| Port | Layer | Where |
|---|---|---|
| vin | Metal2 | vin bus of row 1, near the link |
| fo, b, vss | Metal3 | top of their spines |
| vbp | Metal2 | gate line over Pa |
| vbn | Metal2 | gate line over Nc |
| vdd | Metal2 | Pa's vdd track |

| Figure | Value |
|---|---|
| bounding box | 76.46 um by 109.71 um, from (0, -0.77) to (76.46, 108.94) |
| area | 8388 um2 (the one-row follower before it was 189.5 by 38.06 um, 7213 um2) |
| rows 1 to 4 | 72.04 um wide including the spines, 20.03 um pitch |
| kick capacitor | MIM from (49.86, 79.95) to (75.86, 105.95), bottom plate from (49.26, 79.35) to (76.46, 106.55) |
| free space | a 4.4 um strip right of rows 1 to 4, which holds the vin link; about 38 by 8 um right of Po, most of it under the capacitor |

The area comes from lvs (CELL.area_um2), and scripts/layout_plot.py prints the same 8388 um2.

### Checks

`signoff run signoff/core.toml` runs the kit's KLayout DRC deck, LVS by Netgen against circuits/follower.spice, capacitance extraction, and the tracking bench (benches/tracking.spice) at the three corners of the specification on the extracted netlist. The planted fault tests/faults/well_tie_vdd.patch ties the M1 wells to vdd in a copy of the script (Metal2 stubs under both M1 rings to a Metal3 riser right of the rows, up to Pa's vdd track), and lvs catches it.

| Check | Before, one row (4ef2000) | Now (eee49d0) |
|---|---|---|
| drc | no violation | no violation |
| lvs | 8 devices and 7 ports match; 7213.1 um2 | 8 devices and 7 ports match; 8388.4 um2 |
| pex, wiring | 514.7 fF | 492.2 fF |
| tracking, tt (at most 3 mV) | 1.543 mV | 1.543 mV |
| tracking, ss_cold | 1.542 mV | 1.542 mV |
| tracking, ff_hot | 1.537 mV | 1.537 mV |
| fault well_tie_vdd | not run at 4ef2000 | caught by lvs: port vdd also has an M1 body |

Both columns are `signoff run signoff/core.toml` on the extracted layout; the second ended SIGNOFF PASS. The tracking row is a static sweep, which no wiring capacitance moves, so it reads the same to five digits.

The largest parts of the wiring capacitance are still the gate poly against the source and drain columns inside each pair device: 70 fF from a to b, 68 fF from b to c, 68 fF from c to fo and 61 fF from vin to a. Node a follows vin, so the last adds little to vin's load. Besides it vin sees 12.2 fF to vss, 4.1 fF to b and 0.1 fF to c (11.4, 5.1 and 2.4 fF in one row): its buses are shorter and no longer run beside the c track. Node c has 31 fF of wiring to vss besides the capacitor itself (39 fF in one row).

### The netlist that the channel benches simulate

Magic's netlist has one device a finger, 68 in all with the 8 dummies, and the kick capacitor. At the 50 uA sizes it had 149, which made every channel run nearly twice as long and stopped one ff_hot static sample with 'timestep too small' (run_cost.md). `make layout` therefore also writes build/extracted/follower_merged.spice with scripts/merge_fingers.py: the parallel fingers of each device merged into one device of the summed width and finger count, the shorted dummies dropped, and every wiring capacitor and the kick capacitor kept as they are. signoff/sabuf.toml gives it as the follower's extracted view; signoff/core.toml judges Magic's netlist as it is.

### The follower in the channel

Each row is one run of the command on its left, before the redraw at commit 4ef2000 and after it at commit eee49d0, with the extracted follower's fingers merged and the other blocks as signoff/sabuf.toml gives them (the controller from its schematic).

| Command, corner | Figure (limit) | One row (4ef2000) | Column (eee49d0) |
|---|---|---|---|
| `signoff sim signoff/sabuf.toml channel --corner tt` | err_max_mv (8) | 1.163 | 1.183 |
| | vin_kick_mv (70) | 14.86 | 14.37 |
| | vin_shift_mv (0.5) | 0.273 | 0.257 |
| | ratio, dac_ratio (0.496 to 0.504) | 0.49982 | 0.49977 |
| | iq_ua, quiescent_low (60) | 56.17 | 56.17 |
| | rise_us, fall_us (2) | 0.899, 0.580 | 0.899, 0.580 |
| `signoff sim signoff/sabuf.toml noise --corner ff_hot` | out_uv, output_noise (150) | 108.45 | 108.49 |
| `signoff sim signoff/sabuf.toml model --corner tt` | model_drift (1.05 mV) | 0.0419 | 0.0420 |
| | gain_mv | -2.718 | -2.718 |
| | code_err_max_mv, model_codes (6) | 1.053 | 1.058 |
| | coupling, hold_coupling (0.2) | 0.1559 | 0.1558 |
| `signoff sim signoff/sabuf.toml trim --corner ss_cold` | trim_step (0.5 to 1.5 mV) | 1.209 to 1.217 | 1.209 to 1.217 |
| | reach down, up (12 mV) | 19.38, 18.18 | 19.38, 18.18 |

Every row is met, with the same margins. The static figures (quiescent current, gain, drift, trim step and reach) agree to three or more digits. Of the transient ones, err_max_mv rose by 0.02 mV, and vin_kick_mv and vin_shift_mv fell by 0.5 and 0.016 mV; dac_ratio fell by 0.00005, and the spread of the model's effective C1 over its slow conversions (c1_spread_ff) from 1.67 to 1.44 fF. vin now carries 2.6 fF less wiring to nets other than a.

An earlier run at ff_hot, on the one-row follower just after the kick capacitor was drawn, read dac_ratio 0.4998, err_max_mv 1.29, vin_kick_mv 46.5, vin_shift_mv 0.26 and rise_us 0.82 (`signoff sim signoff/sabuf.toml channel --corner ff_hot`). The first C1 table below was made before the capacitor was added.

## C1 on the extracted loads

C1 (XC1 in circuits/dac.spice) is C2 plus the load that vin carries in the channel, so that each transfer halves the distance to the selected reference. Most of M1's gate capacitance is bootstrapped by node a, so the load is much smaller than M1's gate.

With the 12 uA follower extracted and C1 still at 45.61 um square, the channel bench read dac_ratio 0.5085 at tt: the load had fallen from about 130 fF to about 25 fF (C1/ratio - C1 - C2 with the kit's 1.5 fF/um2 and 40 aF/um). C1 is now 44.84 um square, C2 plus 25 fF.

| Corner | dac_ratio (0.496 to 0.504) | err_max_mv (8) |
|---|---|---|
| tt | 0.50006 | 1.83 |
| ss_cold | 0.50032 | 1.70 |
| ff_hot | 0.49984 | 1.56 |

Each row is one run of `signoff sim signoff/sabuf.toml channel --corner CORNER`, the extracted follower with its fingers merged and every other block from its schematic. The 50 uA follower had needed C1 at 45.61 um square, where the same bench read 0.49998 at tt on Magic's netlist and 0.5001 on the merged one.

C2 was then raised to 3.75 pF (50 um square) to keep vin's coupling to node a under 0.2 at ff_hot (hold_node.md), and C1 to 50.19 um square, again C2 plus about 25 fF, with the DAC's switches widened in proportion. The sign-off in .ci/run at commit 104b945 reads dac_ratio 0.5001, 0.5002 and 0.4999 at tt, ss_cold and ff_hot.

### C1 with every block drawn

With the DAC drawn, C1 and C2 are 20 unit plates each in one common-centroid array (layout_dac.md), and the condition for halving takes in the DAC's own wiring: C1 with share's wiring and switches must equal C2 with vin's wiring and switches and the loads on vin, less twice the 13 fF that share couples into vin. The follower's extracted vin load is 20.5 fF at tt (a 10 kHz ac run on its merged netlist with the bias block), and the drawn comparator adds 3.7 fF on its inn input (the comparator bench's vin_load_ff, extracted). First drawn 6.7 fF under C2, sized on the DAC alone into the follower's load (ratio 0.50008 at tt), C1 read 0.49962 in the channel at tt with every block extracted. C1's plates are now C2's, 11.18 um square:

| Bench, tt | C1 plates 11.17 um | C1 plates 11.18 um |
|---|---|---|
| DAC alone into the follower's 20.5 fF (signoff/dac.toml) | 0.50008 | 0.50051 |
| channel, every block extracted (dac_ratio) | 0.49962 | 0.50005 |

Each figure is one run of `signoff sim` at tt on the extracted blocks. The sign-off's figures at the three corners are in the README.

## Failures on the way

### Follower

| Failure | Cause | Fix |
|---|---|---|
| pSD.i, pSD.i1 and pSD.j1 at the bottom of the gates in rows 2 and 3 of the 50 uA floor plan, not in row 1 | The generator puts its guard ring 0.22 um from the device core, so the hv gate lies 0.25 um from the ring's nSD, short of the 0.40 um pSD enclosure; where it passes depends on the grid of the origin | set_y_to_guard 0.47 on every device, checked at every origin the script uses |
| LU.a, P+ diffusion more than 20 um from an n-well tie, at the 50 uA sizes | 40 um fingers put the middle of each pair device 20.4 um from its ring | 25 um fingers, 32 of them (the same 800 um by 4 um), ng=32 in circuits/follower.spice; the 12 uA pair devices have 15 um fingers and pass as drawn |
| M2.a and M2.b where the M1 gate strip meets its riser to the vin bus | the riser started at the strip's top edge | the riser covers the whole strip height; the errors were gone in the next run, which also had the two changes above |
| lvs and pex: port vbn has no label on a drawn shape of the top cell | the label sat on the generator's gate strip, which is in the device's own cell | a Metal2 line over Nc's gate strip drawn in the top cell |
| The noise bench gave no value at any corner in the first sign-off on the extracted follower | its per-device list named the schematic's follower devices (xfollower.xpa and the rest), which the extracted netlist does not have | the follower is left out of the list and rest_noise_uv gives everything not listed, in quadrature |
| The noise and power-up benches still loaded vin, b and fo with the estimated wires that the channel had dropped | the benches copy the channel's wiring and were not edited with it | the three estimates removed there too; noise at tt moved from 101.31 to 101.38 uV |
| With those estimates gone, the power-up bench's 1 ms ramps stopped with 'timestep too small', at ss_cold and then, with a tighter current tolerance alone, at tt (sign-offs at commits 273f2fd and 34cd478) | numerical stalls during the ramp, not the circuit: every run that finished read zero overlap | abstol=1e-10 and no KLU on the power-up bench, which finish all three corners (doc/notes/powerup.md) |
| The planted fault's build failed instead of being caught | `make layout` also ran the extraction, which refuses the mismatch itself | the fault remakes only build/layout/follower.gds; `make layout` still makes both |
| After the redraw at the 12 uA sizes, the planted fault well_tie_vdd was not caught: no item of lvs went from pass to fail | the patch still applied, with fuzz, but its second hunk read the vdd track of row 3, which is gone; the faulty copy's script stopped at that Tcl error before writing its GDS, and lvs passed on the layout it found | the patch remade: the M1 rings go to a Metal3 riser at the left edge of Pa, up to the vdd track of row 2; lvs then finds M1's body on vdd |
| In the follower's layout plot the legend covered the x label | the legend was placed at a fixed fraction of the axes height, too little for the flatter 12 uA cell | scripts/layout_plot.py puts the legend in a fixed margin under the axes |
| dac_ratio read 0.5085 at tt with the 12 uA follower extracted, over its 0.504 limit | C1 was still sized for the 130 fF that the 50 uA follower put on vin | C1 sized again, below |
| With the kick capacitor drawn, `make layout` stopped in scripts/merge_fingers.py: 'not a four-terminal device: X29 c vss cap_cmim' | the script read every X line as a MOS finger | X lines whose model is no MOS are copied unchanged, with a test (tests/test_merge_fingers.py) |

### DAC

| Failure | Cause | Fix |
|---|---|---|
| TV1.d, TopMetal1 enclosure of TopVia1 under 0.42 um, at all 30 dummy plates | the TopVia1 square sat 0.2 um from the end of the dummy's stub, and Magic's 0.42 um cut then lay 0.39 um from it | the via moved 0.5 um in from the stub's end |
| The GDS held 20 C1 plates of one size where two sizes were meant | the Tcl condition compared each plate's column set with its row parity, which is true for every C1 plate in this pattern | seen in a count of the MIM shapes; the size was then chosen by column, and the resizing below made one size enough |
| share and vin 44 fF apart in the first extraction | the generator's top plate covers the whole MIM, so neighbouring plates of the two nets and the buses faced each other along long TopMetal1 edges | the top plate narrowed to a 2.7 um strip with the generator's ccov; 12 fF, then 13 fF with the final floor plan |
| ratio 0.5027 at tt with C1 drawn as C2 plus 37 fF | the coupling from share to vin and share's two extra switches act as more C1, more than the 20.5 fF load on vin | C1 sized on the extracted ratio: 11.17 um plates, 6.7 fF under C2 |
| MIM.h at 14 plates, and lvs found 14 top plates on no net, after the dummies were narrowed to 4 um | at the live plates' coverage of a quarter, a 4 um plate's contact was 0.9 um wide, too narrow for one Vmim cut | the coverage is computed for each plate from its width, so every top plate is a 2.7 um strip |

### Trim DAC

| Failure | Cause | Fix |
|---|---|---|
| lvs: the resistor was no device, 'no EXTBlock (111/0)' | Magic writes rppd without its EXTBlock layer | after `gds write`, the script adds EXTBlock to the resistor's cell with KLayout, the resistor's poly grown by 0.18 um with its gaps closed (the kit's Magic rule) |
| lvs: still no resistor, with an EXTBlock of 77 um2 | the grown poly (5/0) was only the contact heads; the body is on the resistor layer (128/0) | EXTBlock grown from heads and body together (1464 um2) |
| drc: 107 M2.d (Metal2 area) and 9 M3.d | a row's top track lies 0.2 um under the drain pad, so its stub was 0.43 um long; the Metal3 pads between Via2 and Via3 were 0.3 um square | stubs reach at least 0.5 um below the pad's top; Metal3 pads 0.4 um square |
| drc: 98 M2.d at the resistor | the generator's Metal2 pads on every segment end (vias 1) are 0.133 um2 | vias 0; Via1 only at the two terminals |
| drc: M1.d, V1.c and V1.c1 at the two terminals | with vias 0 the generator draws a smaller Metal1 end, too small for the Via1 | a Metal1 pad of 0.46 um by 0.4 um under each terminal's Via1 |
| The trim_spread run at ss_cold took 78 s of CPU against 4 s at tt | every operating point at ss_cold began with a singular matrix at the inner nodes of the resistor's segments and spent about 2 s in gmin stepping | `.option rshunt=1e15` in the bench, 1e15 Ohm from every node to ground: 8.6 s, the same figures to five digits |
| The extracted steps were 0.9% below the schematic's at every corner (69.22 against 69.86 nA at tt) | each of the 50 segments adds two contact heads of 70 Ohm: 6.9 kOhm more than the schematic's one resistor, and 0.9% less generator current | segments of 28.73 um instead of 29 um; the extracted steps then agree with the schematic's within 0.002 nA at tt and 0.04% at the other corners |
| The 50 resistor segments cost about 5% of every whole-channel transient in the channel benches | Magic's netlist carries one rppd a segment, each a kit subcircuit with a thermal node of its own, and gives each segment's body a further node that only capacitors join; the finger merge keeps them all | the resistor redrawn as 10 horizontal segments of 144.75 um under the channel, the length chosen for the new count of contact heads; the merged netlist keeps 11 other X lines instead of 51; a channel run at tt takes 6% less CPU (above) |
| After the NMOS dummy became the shared dummy procedure with a device type (commit 57ff125), the clean-clone sign-off there reported trim_group_short not caught | the fault patch still called the removed nmos_dummy; the patched script stopped at that Tcl error, and the spread row passed on the layout it found | the patch calls the shared dummy (commit 4eb0972), and the fault is caught again |

### Comparator

| Failure | Cause | Fix |
|---|---|---|
| lvs: 'the resistor has no EXTBlock (111/0), so it is no device'; outp and outn unmatched | Magic leaves EXTBlock out of the rppd it writes | the script writes an EXTBlock cell as GDS and reads it read-only over the array |
| drc: CntB.h1 (Metal1 enclosure of ContBar) at all 52 resistor heads (26 segments then) | the segments were made with 'b 0', not 'bar 0', so the generator drew bar contacts | 'bar 0' on every segment |
| A mirrored track pair reached 20 um beyond the cell's left edge | setb and resetb also run to the set-reset latch, and the mirror took that reach too | tracks are mirrored only inside the latch |
| decision, first extracted run at tt: 3 of 6 wrong, out high at -2 mV at all three levels | outn ran beside deciden (4.1 fF, which kicks outn up as deciden rises), decidep was 2.8 fF lighter than deciden, and the axis spines put clockb beside siden but latchtail beside sidep | twin tracks ordered palindromically with vss and vdd shields, clockb moved to the left spines, outp and outn spines between rails; decidep and deciden then differ by 1 fF and every decision is right |
| inn, the hold node, carried 71 fF of wiring (33 fF of it to gaten) | the input gates sat at the far end of rows 3 and 4, so inn and inp ran across two channels and on two spines beside gatep and gaten | the input gates and their parks moved to row 2, beside the pair gates' channel; inn is one short track with 2.9 fF |
| The bench judged all six decisions wrong on the schematic, with out right each time | in an ngspice `let`, `>` redirects output instead of comparing | gt, lt and eq in every comparison |
| The bench found no clock edge | clockhalf reads v(vdd), which the deck did not save | vdd and dvdd saved |
| The bench reported three decisions 'not read' | its sentinel tested out against 0, and a low out read -2 pV | the sentinel is -1 V, tested against -0.5 V |

With the input gates moved, the cell was 205.65 by 139.28 um (28643 um2). Drawing the tail devices, the sink and the latch inputs with more, shorter fingers lowered rows 2 and 3 by 16 um (25353 um2), and 90 um load segments in place of 45 um ones narrowed the load array from 52 to 28 um (22394 um2).
