# Follower layout

You build the follower core (M1 to M4, Pa, Nc, Po and the kick capacitor on node c) with `make layout`. layout/follower.tcl places the kit's Magic device generators and draws the wiring between them, with no router and no generators of its own. It writes build/layout/follower.gds, and `signoff extract signoff/core.toml follower` then writes build/extracted/follower.spice. Neither file is committed.

## Floor plan

| Row | Devices, left to right | Wells |
|---|---|---|
| 1 | dummy, M1, M2, M2, M1, dummy (ABBA), then Nc | one n-well each, M1 and M2 halves tied to node a; Nc in the substrate with its own tap ring on vss |
| 2 | dummy, M3, M4, M4, M3, dummy (ABBA), then Pa, Po | M3 halves tied to fo, M4 halves to b, dummies to fo; Pa and Po in one VDD well |

| Device | Drawn as | Schematic |
|---|---|---|
| M1, M2, M3, M4 | two halves of 4 fingers, 15 um by 4 um, each half in its own n-well | w=120u l=4u ng=8 |
| dummies | one finger, 15 um by 4 um, every terminal on its ring | not in the schematic |
| Pa | 4 fingers, 14.9 um by 4 um | w=59.6u l=4u ng=4 |
| Po | 2 fingers, 14.85 um by 4 um, its top level with Pa's so their gate strips line up | w=29.7u l=4u ng=2 |
| Nc | 2 fingers, 14.4 um by 12 um | w=28.8u l=12u ng=2 |
| kick capacitor | cap_cmim, 26 um by 26 um, over Nc, Pa and Po | Xkick, w=26u l=26u |

Every device has the generator's guard ring, which is its well tie; a Metal1 strip joins the ring to the device's outer source columns, so each well sits on its own source. The dummies sit on the source net of the row's outer devices, so LVS drops them as shorted. Nc sits at the end of row 1, and Pa with Po at the end of row 2, so the two rows end within 5 um of each other and no row is left half empty.

Inside a row, horizontal Metal2 tracks pick up the source and drain columns through Via1, one track a net: a, vss, b and c in row 1; a, fo, b, c, vss and vdd in row 2. The nets that leave a row (a, b, c, fo, vss) run on Metal3 spines at the left edge. M2 and M4 reach their drain track from their gate strip through a Metal3 jumper; the M1 gates go up to the vin bus between the rows; the row-2 pair gates share one Metal2 line to the c spine.

The kick capacitor is the kit's cap_cmim generator (without its guard ring, which would make it a cap_rfcmim). Its MIM lies between Metal5 and TopMetal1, above all the wiring, so it sits over Nc, Pa and Po and takes no area of its own; it stays off the matched pairs so that they keep the same metal above them.

| Plate | Net | Wiring |
|---|---|---|
| bottom, Metal5 (27.2 um square) | vss | Via4, Metal4, Via3, Metal3 and Via2 in steps down to the row-1 vss track over Nc |
| top, TopMetal1 | c | a TopMetal1 strip to a Metal5 island 0.9 um left of the bottom plate, then Via4, Metal4, Via3, Metal3 and Via2 down to the row-1 c track, in the gap between the pair row and Nc |

| Port | Layer | Where |
|---|---|---|
| vin | Metal2 | bus between rows 1 and 2 |
| fo, b, vss | Metal3 | their spines |
| vbp | Metal2 | gate line over Pa and Po |
| vbn | Metal2 | gate line over Nc |
| vdd | Metal2 | source track of Pa and Po in row 2 |

| Figure | Value |
|---|---|
| bounding box | 150.1 um by 38.06 um, from (0, -0.77) to (150.1, 37.29) |
| area | 5713 um2, the same with the kick capacitor as without (the 50 uA follower was 31366 um2) |
| kick capacitor | MIM from (118.9, 5.0) to (144.9, 31.0), bottom plate from (118.3, 4.4) to (145.5, 31.6) |
| free space | about 5 um by 18 um right of Nc |

The area comes from scripts/layout_plot.py (`make plots`), which also draws doc/follower_layout.png, and lvs reports the same 5712.8 um2.

## Checks

`signoff run signoff/core.toml` runs the kit's KLayout DRC deck, LVS by Netgen against circuits/follower.spice, capacitance extraction, and the tracking bench (benches/tracking.spice) at the three corners of the specification on the extracted netlist. The planted fault tests/faults/well_tie_vdd.patch ties the M1 wells to vdd in a copy of the script, and lvs catches it.

The figures below are from the sign-off in .ci/run at commit 104b945, on the extracted follower with the kick capacitor and Pa and Po at their final widths; it ended SIGNOFF PASS.

| Check | Result |
|---|---|
| drc | no violation |
| lvs | 8 devices and 7 ports match; area 5712.8 um2 |
| pex | 467.2 fF of wiring (454 fF before the kick capacitor) |
| tracking, tt | 1.45 mV (limit 3 mV) |
| tracking, ss_cold | 1.44 mV |
| tracking, ff_hot | 1.44 mV |
| fault well_tie_vdd | caught by lvs: M1's body on vdd |

The largest parts of the wiring capacitance are the gate poly against the source and drain columns inside each pair device: 73 fF from b to c, 66 fF from a to b, 65 fF from c to fo and 61 fF from vin to a. Node a follows vin, so the last adds little to vin's load. vin also sees 11 fF to vss, 4 fF to b and 3 fF to c, as before the kick capacitor: its bottom plate covers no vin wire. Node c has 32 fF of wiring to vss besides the capacitor itself.

## Failures on the way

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
| In doc/follower_layout.png the legend covered the x label | the legend was placed at a fixed fraction of the axes height, too little for the flatter 12 uA cell | scripts/layout_plot.py puts the legend in a fixed margin under the axes |
| dac_ratio read 0.5085 at tt with the 12 uA follower extracted, over its 0.504 limit | C1 was still sized for the 130 fF that the 50 uA follower put on vin | C1 sized again, below |
| With the kick capacitor drawn, `make layout` stopped in scripts/merge_fingers.py: 'not a four-terminal device: X29 c vss cap_cmim' | the script read every X line as a MOS finger | X lines whose model is no MOS are copied unchanged, with a test (tests/test_merge_fingers.py) |

## The netlist that the channel benches simulate

Magic's netlist has one device a finger, 44 in all with the dummies, for the 12 uA follower, and the kick capacitor. At the 50 uA sizes it had 149, which made every channel run nearly twice as long and stopped one ff_hot static sample with 'timestep too small' (run_cost.md). `make layout` therefore also writes build/extracted/follower_merged.spice with scripts/merge_fingers.py: the parallel fingers of each device merged into one device of the summed width and finger count, the shorted dummies dropped, and every wiring capacitor and the kick capacitor kept as they are. signoff/sabuf.toml gives it as the follower's extracted view; signoff/core.toml judges Magic's netlist as it is.

## C1 on the extracted load

C1 (XC1 in circuits/dac.spice) is C2 plus the load that vin carries in the channel, so that each transfer halves the distance to the selected reference. Most of M1's gate capacitance is bootstrapped by node a, so the load is much smaller than M1's gate.

With the 12 uA follower extracted and C1 still at 45.61 um square, the channel bench read dac_ratio 0.5085 at tt: the load had fallen from about 130 fF to about 25 fF (C1/ratio - C1 - C2 with the kit's 1.5 fF/um2 and 40 aF/um). C1 is now 44.84 um square, C2 plus 25 fF.

| Corner | dac_ratio (0.496 to 0.504) | err_max_mv (8) |
|---|---|---|
| tt | 0.50006 | 1.83 |
| ss_cold | 0.50032 | 1.70 |
| ff_hot | 0.49984 | 1.56 |

Each row is one run of `signoff sim signoff/sabuf.toml channel --corner CORNER`, the extracted follower with its fingers merged and every other block from its schematic. The 50 uA follower had needed C1 at 45.61 um square, where the same bench read 0.49998 at tt on Magic's netlist and 0.5001 on the merged one.

C2 was then raised to 3.75 pF (50 um square) to keep vin's coupling to node a under 0.2 at ff_hot (hold_node.md), and C1 to 50.19 um square, again C2 plus about 25 fF, with the DAC's switches widened in proportion. The sign-off in .ci/run at commit 104b945 reads dac_ratio 0.5001, 0.5002 and 0.4999 at tt, ss_cold and ff_hot.

## The kick capacitor in the channel

| Figure | ff_hot |
|---|---|
| ratio (dac_ratio, 0.496 to 0.504) | 0.4998 |
| err_max_mv (8) | 1.29 |
| vin_kick_mv (70) | 46.5 |
| vin_shift_mv (0.5) | 0.26 |
| rise_us (2) | 0.82 |

This is one run of `signoff sim signoff/sabuf.toml channel --corner ff_hot`, the extracted follower with its fingers merged and the kick capacitor, every other block from its schematic. The C1 table above was made before the capacitor was added.
