# DAC layout

The DAC (circuits/dac.spice) charges C1 to VH or VL in p1 and shares it with C2 on vin in p2, so each transfer halves the distance from vin to the selected reference. layout/dac.tcl draws C1 and C2 as unit MIM plates in one common-centroid array inside a ring of dummy plates, with the eight hv switches under the array, in a column 77 um wide. You build it with `make build/layout/dac.gds`, which writes build/layout/dac.gds, and `signoff run signoff/dac.toml` checks it: the kit's DRC deck, LVS against circuits/dac.spice, capacitance extraction, the ratio row on the extracted DAC at three corners, and the planted fault c2_unit_on_c1. `signoff extract signoff/dac.toml dac` (or `make build/extracted/dac.spice`) writes the extracted netlist alone.

## Floor plan

| Part | Drawn as | Schematic |
|---|---|---|
| C1 | 20 cap_cmim plates, 11.20 um square (2509 um2) | XC1_1 to XC1_20, w=l=11.2u |
| C2 | 20 cap_cmim plates, 11.18 um square (2500 um2) | XC2_1 to XC2_20, w=l=11.18u |
| dummy ring | 32 cap_cmim plates, 4 um deep: 8 of 11.18 by 4 um above and below the array, 20 of 4 by 11.18 um at the sides, 4 of 4 by 4 um at the corners; both plates on vss | not in the schematic; lvs drops them as shorted |
| switches | Nr Pr, Ns Ps, Nl Pl, Nh Ph from left to right, one finger each, every NMOS beside its PMOS complement | XNr to XPs, w=1.9u l=0.45u and w=3.8u l=0.4u |
| tracks | six Metal3 tracks under the switch row: share, vin, vl, vh, vdd, vss | |

The array has 10 rows of 4 live plates, C1 (A) and C2 (B), so that the block stays under the column's 80 um:

| Row | Plates, left to right | Row | Plates, left to right |
|---|---|---|---|
| 9 (top) | A B B A | 4 | A B B A |
| 8 | B A A B | 3 | B A A B |
| 7 | A B B A | 2 | A B B A |
| 6 | B A A B | 1 | B A A B |
| 5 | A B B A | 0 (bottom) | A B B A |

| Figure | Value |
|---|---|
| bounding box | 77.0 um by 193.2 um, from (0, -11) to (77, 182.2) |
| area (lvs, dac.area_um2) | 14,876 um2, of which the live MIM is 5,009 um2 |
| before the redraw (5 rows of 8, commit 4ef2000) | 130.4 um by 107.1 um, 13,970 um2 |

## Matching

Every row holds two plates of each capacitor, placed ABBA or BAAB, and the rows are mirrored about the array's middle (rows 4 and 5 are both ABBA). Both centroids therefore lie on the array's centre, and a linear gradient in either direction cancels. Every live plate has a neighbour on each side at the same distance: 2.2 um MIM to MIM across a column, 6 um across a channel. The dummy plates are 4 um deep rather than a whole unit, because a live plate's edge sees only the near edge of its neighbour.

The kit generator's top plate covers the whole MIM, which put 44 fF between share and vin in the first floor plan. The script sets the generator's contact coverage (ccov) so that every top plate is a 2.7 um strip down the middle of its MIM, in line with its stub; the MIM and its capacitance stay the same.

## Wiring

| Net | Wiring |
|---|---|
| vin, share | each live plate's TopMetal1 top plate runs by one stub of the same size to the TopMetal1 bus of its own net in the channel above or below its row. The eleven channels carry vin and share by turns from the bottom up: six vin buses, five share buses. vin's buses leave the array on the left and share's on the right, each through TopVia1, Metal5 and Via4 onto a Metal4 spine that runs down to the net's Metal3 track; the two sides mirror each other |
| vss | all bottom plates (Metal5), joined by one strip a row and a frame 3.6 um outside the dummy MIM, which goes down to the vss track through Via4 and Metal4 at the lower-left corner. Each dummy top plate reaches the frame through an outward stub and one TopVia1 |
| vl, vh, vdd | Metal3 tracks under the switch row; each diffusion column rises on Metal2 to its track through Via2 |
| switch rings | tied through a Metal1 pad on the ring's left side, the NMOS rings to vss and the PMOS rings, the n-well ties, to vdd |

The two outer channels serve one row each, so only two plates reach each of them. Both outer rows are ABBA, which puts those vin plates in the middle columns, and the two outer vin buses end at their last stub instead of at the dummy column. That keeps vin's extra bus short: vin's wiring to vss comes out 4.0 fF over share's.

The switches and the tracks lie under the bottom of the array, as the follower's kick capacitor lies over Nc, Pa and Po.

## Ports

| Port | Layer | Where |
|---|---|---|
| vh, vl, vin, vdd, vss | Metal3 | their tracks under the switch row, labelled at the row's left end |
| dac_reset, dac_resetb | Metal2 | gate lines of Nr and Pr |
| p2, p2b | Metal2 | gate lines of Ns and Ps |
| p1_low, p1_lowb | Metal2 | gate lines of Nl and Pl |
| p1_high, p1_highb | Metal2 | gate lines of Nh and Ph |

The ports are in the schematic's order: vh vl vin dac_reset dac_resetb p1_high p1_highb p1_low p1_lowb p2 p2b vdd vss. share, the node between C1 and the switches, is internal.

## Sizing C1 on the drawn wiring

For each transfer to halve the distance, C1 together with share's wiring and switches must equal C2 together with vin's wiring, its switches and the load that vin carries in the channel. The 12 fF from share to vin counts on C1's side twice over, because it adds its part of each p1 step to vin. share also has two switches more than vin. benches/dac_ratio.spice loads vin with the extracted follower's 20.5 fF at tt.

The five-row array put 3.6 fF less wiring on vin than on share, and C1's plates were C2's. The ten-row array puts 4.0 fF more on vin, and with C1's plates still at C2's size the channel's dac_ratio fell from 0.49982 to 0.49910 at tt. C1's plates are therefore 20 nm wider than C2's, 13.4 fF in all, which brings the channel back to 0.49995. A step of 10 nm on all twenty C1 plates (6.7 fF) moves the ratio by about 0.0004.

| Run | C1 plate | DAC alone, tt / ss_cold / ff_hot | channel dac_ratio, tt |
|---|---|---|---|
| 5 rows of 8 (commit 4ef2000) | 11.18 um | 0.50051 / 0.50048 / 0.50052 | 0.49982 |
| 10 rows of 4, first | 11.18 um | 0.49991 / 0.49993 / 0.49986 | 0.49910 |
| 10 rows of 4 (commit fe1571b) | 11.20 um | 0.50077 / 0.50079 / 0.50071 | 0.49995 |

The DAC-alone column is `signoff run signoff/dac.toml` and the channel column `signoff sim signoff/sabuf.toml channel --corner tt`, both extracted. The DAC alone reads higher than the channel, because the channel loads vin with more than the follower's 20.5 fF, the comparator's input among them. The first 10-row line was run on the working tree before the commit.

## The ratio bench

benches/dac_ratio.spice runs the extracted DAC alone through one conversion of code 16 at 8 MHz, with edges E0 to E23 as the controller makes them:

| Edges | Phase |
|---|---|
| up to E0 | p2 held from the previous conversion |
| E1 to E2 | dac_reset |
| E3 to E4, E7 to E8, E11 to E12, E15 to E16 | p1_low, bits 0 to 3 |
| E19 to E20 | p1_high, bit 4 |
| E5 to E6, E9 to E10, E13 to E14, E17 to E18, then from E21 | p2 |

VH (1.9 V) and VL (1.3 V) each come through 1 kOhm. Every phase and its complement come from a source that swings from 0 to vdd with 2 ns edges through 1 kOhm, which stands in for the level shifter's output. The bench reads vin, VH and VL at E23 and prints ratio = (v(vin) - VL)/(VH - VL). Each measure starts at -1 and is checked before use, so a measure that finds no event stops the run with an error.

## Checks

All from `signoff run signoff/dac.toml` at commit fe1571b, extracted, which ended SIGNOFF PASS; the last column is the same run at commit 4ef2000, before the redraw.

| Check | Result | Before |
|---|---|---|
| drc | no violation | no violation |
| lvs | 48 devices and 13 ports match; area 14,876 um2 | 48 and 13; 13,970 um2 |
| pex | 257.4 fF of wiring: vin to vss 101.1 fF, share to vss 97.1 fF, share to vin 12.3 fF, vdd to vss 9.7 fF, vin to vl 5.3 fF, every other pair under 5 fF | 237.5 fF: share to vss 90.5, vin to vss 86.9, share to vin 13.2 |
| ratio, tt, ss_cold, ff_hot (0.496 to 0.504) | 0.50077, 0.50079, 0.50071 | 0.50051, 0.50048, 0.50052 |
| vin after reset, from VL, tt, ss_cold, ff_hot | -0.66, -0.59, -0.97 mV | |
| fault c2_unit_on_c1 | caught by the ratio row: 0.52497 to 0.52516 | 0.52489 to 0.52495 |

## Channel benches

`signoff sim signoff/sabuf.toml channel --corner tt` and `signoff sim signoff/sabuf.toml model --corner tt`, every block extracted and the controller from its RTL, on the sources of commit fe1571b (run before two comments in it were reworded) against commit 4ef2000:

| Figure | Before | After |
|---|---|---|
| channel dac_ratio (0.496 to 0.504) | 0.49982 | 0.49995 |
| channel err_max_mv (function rows, 8) | 1.163 | 1.241 |
| channel vin_shift_mv (hold_node_shift, 0.5) | 0.273 | 0.212 |
| channel vin_kick_mv (70) | 14.86 | 15.61 |
| channel rise and fall settling (us) | 0.899, 0.580 | 0.900, 0.578 |
| channel iq_ua | 56.17 | 56.17 |
| model c1_pf, vin_pf | 3.902, 3.923 | 3.921, 3.936 |
| model_codes, code_err_max_mv (6) | 1.053 | 1.037 |
| model_agreement, agree_mv (1.5) | 0.0168 | 0.0164 |
| model_noise (uV, 150) | 99.12 | 99.33 |
| hold_coupling (0.2) | 0.1559 | 0.1553 |

With C1's plates at C2's size (the first 10-row line above) the channel read err_max_mv 1.401 and the model code_err_max_mv 1.097.

## Planted faults

| Fault | What it does | Result |
|---|---|---|
| tests/faults/c2_unit_on_c1.patch | the first C2 plate's stub runs to the share bus, so C1 has 21 plates and C2 19 | in signoff/dac.toml: the ratio row fails at every corner (0.525) |
| tests/faults/dac_c1_small.patch | C1's plates are drawn at 7.02 um square, so C1 is 1.5 pF | for signoff/sabuf.toml. Applied in the worktree, the GDS builds and `signoff sim signoff/sabuf.toml model --corner tt` reads model_codes 50.9 mV against 6 (also model_monotonic 0 and hold_coupling 0.206); the patch was then taken out again |

## Failures on the way

None in this redraw: the first build of the ten-row script passed DRC, LVS and the rows. The ratio's move in the channel, above, was a sizing step and not a failure. The earlier failures of the DAC are in layout.md, with those of the other blocks.
