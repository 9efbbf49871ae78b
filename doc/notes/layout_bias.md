# Bias layout

The bias block (circuits/bias.spice) is drawn by layout/bias.tcl in a column 79.0 um wide. You build it with `make layout`, which writes build/layout/bias.gds, build/extracted/bias.spice (`signoff extract signoff/bias.toml bias`) and build/extracted/bias_merged.spice (scripts/merge_fingers.py). signoff/bias.toml judges the block alone; signoff/sabuf.toml simulates the merged netlist in every channel bench.

## Floor plan

Eight device rows sit over channels of Metal2 tracks, with the resistors on top and the plates over the lower rows. Every net that leaves its channel runs on a Metal3 spine at the left edge (25 spines, 1 um apart).

| Row | Devices, left to right |
|---|---|
| 1 | dummy, pair_b1, pair_b2, pair_b3, dummy; core_ncascode_a, core_ncascode_b; sink_ncascode; source_ncascode |
| 2 | dummy, pair_b4, pair_a, pair_b5, dummy; arm_n, timer_reset, bypass_n1, bypass_n2; bypass_filter_n |
| 3 | dummy, pair_b6, pair_b7, pair_b8, dummy; sink_diode |
| 4 | source_feed, over the sink diode |
| 5 | keeper (60 um long), its left end under the spines |
| 6 | dummy, core_mirror_a, core_mirror_b, dummy; sink_feed; sense; timer_charge (one n-well) |
| 7 | dummy, core_pcascode_a, core_pcascode_b, dummy; sink_pcascode; kick, arm_p, bypass_p1, bypass_p2 |
| 8 | source_diode, source_pcascode, bypass_filter_p |
| 9 | 46 resistor segments between two dummy segments |

| Plate | Nets (top, bottom) | Place |
|---|---|---|
| plate_p1, plate_p2 | vbp, vdd | lower plate row, over row 1, plate_p1 over the spines |
| plate_n1, timer_plate | vbn and timer, vss | upper plate row, over rows 2 and 3 |
| sense_plate (7 um) | sense, vss | right of the lower plate row |

Each bottom plate takes Via4 from a Metal4 strip that starts at a Via3 on its net's spine. Each top plate takes a TopMetal1 strip from a Metal5 island in the 6 um gap under its plate row.

## Matching

| Devices | Drawn as | Why |
|---|---|---|
| pair_a and pair_b1 to pair_b8 | a 3 by 3 array of equal units (two 12.5 um fingers at L 2 um), pair_a in the middle, a dummy at each row's end, guard rings abutting | both devices have their centroid on the array's centre, so a linear threshold gradient moves them alike and the 1 to 8 ratio holds |
| core_mirror_a/b, core_pcascode_a/b | side by side in one well between dummies, mirrored about the pair's centre (drains inward), the cascodes in the row above | each half is one finger in the schematic, too few to interleave; mirroring gives the halves the same neighbours and wiring |
| resistors | even counts of vertical segments (terminals at the bottom), one dummy segment at each end of the array | every outer segment has a neighbour as the inner ones do |

Each segment is shorter than its share of the schematic's length by 0.2692 um for every extra segment: the kit's rppd model adds 35 Ohm um of contact head at each end (rzspec), so two heads equal 0.2692 um of body at any width.

| Resistor | Schematic | Segments |
|---|---|---|
| degeneration | w 1 um, l 196 um | 4 of 48.80 um |
| core_nmos_shift | w 0.5 um, l 616 um | 10 of 61.36 um |
| core_pmos_shift | w 0.5 um, l 920 um | 16 of 57.25 um |
| sink_shift | w 0.5 um, l 276 um | 4 of 68.80 um |
| filter_n, filter_p | w 0.5 um, l 230 um | 4 of 57.30 um each |
| source_shift | w 0.5 um, l 220 um | 4 of 54.80 um |

Every transistor keeps the schematic's width, length and finger count.

## Results

Figures from the extracted layout at commit 0556b82, by `signoff run signoff/bias.toml` (SIGNOFF PASS):

| Check | Result |
|---|---|
| width, height | 79.0 um by 252.2 um, from (-0.15, -0.3) to (78.85, 251.9) |
| area | 19924 um2 (bias.area_um2) |
| drc | no violation |
| lvs | 48 devices and 4 ports match |
| pex | 1498 fF of wiring |

The row `degeneration` (bias_degeneration.degeneration_ratio, benches/bias_degeneration.spice) is the voltage across the degeneration resistor over kT/q at the corner's temperature, n ln 8 for the pair's 1 to 8 units. Its limits are 2.35 to 2.55: 2.35 lies halfway to n ln 7, and 2.55 under n ln 9.

| Corner | Schematic (`signoff sim signoff/bias.toml bias_degeneration --corner C --schematic`) | Extracted | One pair_b unit missing (fault, extracted) |
|---|---|---|---|
| tt | 2.4247 | 2.4246 (62.71 mV) | 2.2650 (58.59 mV) |
| ss_cold | 2.4488 | 2.4489 (53.42 mV) | 2.2878 (49.91 mV) |
| ff_hot | 2.4186 | 2.4185 (74.64 mV) | 2.2591 (69.72 mV) |

The planted fault tests/faults/bias_unit_missing.patch leaves pair_b8 out of a copy of layout/bias.tcl; the row fails at all three corners (faults check in the same run).

### In the channel

signoff/sabuf.toml takes build/extracted/bias_merged.spice: 68 fingers merged into 29 devices, 10 shorted dummies dropped, the 48 resistor segments and the 5 plates kept. Each row below is one run at commit 0556b82, every drawn block extracted.

| Command | Row | Extracted bias | Schematic bias |
|---|---|---|---|
| `signoff sim signoff/sabuf.toml startup --corner ss_cold` | bias_startup (at most 3 us) | 2.146 us | 2.106 us |
| `signoff sim signoff/sabuf.toml noise --corner ff_hot` | output_noise (at most 150 uV) | 108.44 uV, with the noise bench edited as below | 108.9 uV |
| `signoff sim signoff/sabuf.toml channel --corner tt` | quiescent_low (at most 60 uA) | 56.17 uA | 56.2 uA |

The schematic's start-up figure is from `signoff sim signoff/sabuf.toml startup --corner ss_cold --at tramp=1u --schematic`. The channel run at tt also met every other row (err_max_mv 1.13, dac_ratio 0.49987, vin_kick_mv 14.8) and took 139 s of CPU.

benches/noise.spice sums the noise of bias devices by their schematic names (xbias.xsource_diode and the rest), which the extracted netlist does not have, so with the bias extracted every run stops with 'RHS ... invalid'. The noise figure above was made with those devices taken out of its per-device lists and the bias_filter_noise_uv line removed (left out of the commit); rest_noise_uv then holds the bias's share, as it does the follower's.

## Failures on the way

| Failure | Cause | Fix |
|---|---|---|
| drc: CntB.a1, CntB.b, CntB.b2 and CntB.h1 where two devices met | guard rings of unequal height abutted, and their contact bars overlapped short | rings abut only between devices of one finger width; elsewhere 1.5 um apart, each ring tied on its own |
| lvs: degeneration on vss, the degeneration resistor dropped | the keeper's source column dropped a Metal3 jumper under the spines, onto degeneration's spine | the keeper's source joins its ring in Metal1 only, and the ring drops to vss at the right end |
| drc: Rppd.d and an off-grid EXTBlock over the tallest segments | segment lengths and the EXTBlock's edges were off the drawing grid | lengths rounded to 10 nm, the EXTBlock's edges rounded outward to 5 nm |
| lvs: an unconnected sense plate bottom; drc M5.c1 and M5.d | its Via4 lay above the 7 um plate | each bottom plate's Metal4 strip now lies 1.5 to 5.5 um inside its plate |
| bias_startup 3.98 us at ss_cold on the first extraction, over the 3 us limit | bypass_n's spine lay beside core_cascode's (13 fF), and bypass_n's rise when the bypass opened upset the core (found by removing coupling capacitors from the extracted netlist one net at a time: without those 13 fF it read 2.16 us) | the switching nets' spines first at the left edge, parted from the rest by vdd; switching tracks at the outer ends of each channel, behind a vss shield track |
| lvs: sense shorted to vbp after the spines were reordered | two plates' Metal4 strips to their islands ran at one height in the same gap | each plate's island has its own height in the gap (6 um tall now) |
| noise: every run stopped with 'RHS ... invalid' | the bench's per-device lists name the schematic's bias devices | not fixed here: the bench needs the bias devices taken out of its lists, as the follower's were |
