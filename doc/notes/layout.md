# Follower layout

You build the follower core (M1 to M4, Pa, Nc, Po) with `make layout`. layout/follower.tcl places the kit's Magic device generators and draws the wiring between them, with no router and no generators of its own. It writes build/layout/follower.gds, and `signoff extract signoff/core.toml follower` then writes build/extracted/follower.spice. Neither file is committed.

## Floor plan

| Row | Devices, left to right | Wells |
|---|---|---|
| 1 | dummy, M1, M2, M2, M1, dummy (ABBA) | one n-well each, M1 and M2 halves tied to node a |
| 2 | dummy, M3, M4, M4, M3, dummy (ABBA) | M3 halves tied to fo, M4 halves to b, dummies to fo |
| 3 | Pa, Po, then Nc | Pa and Po in one VDD well; Nc in the substrate with its own tap ring |

Each pair device is two halves of 16 fingers of 25 um by 4 um. Every device has the generator's guard ring, which is its well tie; a Metal1 strip joins the ring to the device's outer source columns, so each well sits on its own source. The dummies are single fingers with every terminal on their ring, which sits on the source net of the row's outer devices, so LVS drops them as shorted.

Inside a row, horizontal Metal2 tracks pick up the source and drain columns through Via1, one track a net. The nets that leave a row (a, b, c, fo, vss) run on Metal3 spines at the left edge. M2 and M4 reach their drain track from their gate strip through a Metal3 jumper; the M1 gates go up to the vin bus above row 1; the row-2 gates share one Metal2 line to the c spine.

| Port | Layer | Where |
|---|---|---|
| vin | Metal2 | bus above row 1 |
| fo, b, vss | Metal3 | their spines |
| vbp | Metal2 | gate line over Pa and Po |
| vbn | Metal2 | gate line over Nc |
| vdd | Metal2 | row-3 source track |

The cell is 326.4 um by 96.1 um, 31366 um2 (scripts/layout_plot.py, which also draws doc/follower_layout.png). The top right of row 3 is empty, about 196 um by 32 um, where the trim DAC can sit when the channel is drawn.

## Checks

`signoff run signoff/core.toml` runs the kit's KLayout DRC deck, LVS by Netgen against circuits/follower.spice, capacitance extraction, and the tracking bench (benches/tracking.spice) at the three corners of the specification on the extracted netlist. The planted fault tests/faults/well_tie_vdd.patch ties the M1 wells to vdd in a copy of the script, and lvs catches it.

The extracted follower carries 2090 fF of wiring capacitance (pex in `signoff run signoff/core.toml`). The largest parts are the gate poly against the source and drain columns inside each pair device: about 360 fF from vin to a, b to a, c to b and c to fo. Node a follows vin, so the first adds little to vin's load. vin also sees 63 fF to vss and 15 fF to b.

## Failures on the way

| Failure | Cause | Fix |
|---|---|---|
| pSD.i, pSD.i1 and pSD.j1 at the bottom of the gates in rows 2 and 3, not in row 1 | The generator puts its guard ring 0.22 um from the device core, so the hv gate lies 0.25 um from the ring's nSD, short of the 0.40 um pSD enclosure; where it passes depends on the grid of the origin | set_y_to_guard 0.47 on every device, checked at every origin the script uses |
| LU.a, P+ diffusion more than 20 um from an n-well tie | 40 um fingers put the middle of each pair device 20.4 um from its ring | 25 um fingers, 32 of them (the same 800 um by 4 um); circuits/follower.spice now gives ng=32 |
| M2.a and M2.b where the M1 gate strip meets its riser to the vin bus | the riser started at the strip's top edge | the riser covers the whole strip height; the errors were gone in the next run, which also had the two changes above |
| lvs and pex: port vbn has no label on a drawn shape of the top cell | the label sat on the generator's gate strip, which is in the device's own cell | a Metal2 line over Nc's gate strip drawn in the top cell |
| The noise bench gave no value at any corner in the first sign-off on the extracted follower | its per-device list named the schematic's follower devices (xfollower.xpa and the rest), which the extracted netlist does not have | the follower is left out of the list and rest_noise_uv gives everything not listed, in quadrature |
| The noise and power-up benches still loaded vin, b and fo with the estimated wires that the channel had dropped | the benches copy the channel's wiring and were not edited with it | the three estimates removed there too; noise at tt moved from 101.31 to 101.38 uV |
| With those estimates gone, the power-up bench's 1 ms ramps stopped with 'timestep too small', at ss_cold and then, with a tighter current tolerance alone, at tt (sign-offs at commits 273f2fd and 34cd478) | numerical stalls during the ramp, not the circuit: every run that finished read zero overlap | abstol=1e-10 and no KLU on the power-up bench, which finish all three corners (doc/notes/powerup.md) |
| The planted fault's build failed instead of being caught | `make layout` also ran the extraction, which refuses the mismatch itself | the fault remakes only build/layout/follower.gds; `make layout` still makes both |

## The netlist that the channel benches simulate

Magic's netlist has one device a finger, 149 in all, which made every channel run nearly twice as long and stopped one ff_hot static sample with 'timestep too small' (run_cost.md). `make layout` therefore also writes build/extracted/follower_merged.spice with scripts/merge_fingers.py: the parallel fingers of each device merged into one device of the summed width and finger count, the shorted dummies dropped and every wiring capacitor kept. signoff/sabuf.toml gives it as the follower's extracted view; signoff/core.toml judges Magic's netlist as it is.

## C1 on the extracted load

With the follower extracted and its estimated wire loads gone, the channel bench read dac_ratio 0.50237 at tt with C1 at 45.83 um square: the load on vin had fallen from about 160 fF to about 130 fF (in C2's area units, C1/ratio - C1 - C2 = 87 um2). C1 is now 45.61 um square, C2 plus that load, and the same bench reads 0.49998 on Magic's netlist and 0.5001 on the merged one (signoff sim signoff/sabuf.toml channel --corner tt, extracted follower).
