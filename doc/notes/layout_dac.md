# DAC layout

The DAC (circuits/dac.spice) charges C1 to VH or VL in p1 and shares it with C2 on vin in p2, so each transfer halves the distance from vin to the selected reference. layout/dac.tcl draws C1 and C2 as unit MIM plates in one common-centroid array inside a ring of dummy plates, with the eight hv switches under the array. You build it with `make build/layout/dac.gds`, which writes build/layout/dac.gds, and `signoff run signoff/dac.toml` checks it: the kit's DRC deck, LVS against circuits/dac.spice, capacitance extraction, the ratio row on the extracted DAC at three corners, and the planted fault c2_unit_on_c1. `signoff extract signoff/dac.toml dac` (or `make build/extracted/dac.spice`) writes the extracted netlist alone.

## Floor plan

| Part | Drawn as | Schematic |
|---|---|---|
| C1 | 20 cap_cmim plates, 11.17 um square (2495 um2) | XC1_1 to XC1_20, w=l=11.17u |
| C2 | 20 cap_cmim plates, 11.18 um square (2500 um2) | XC2_1 to XC2_20, w=l=11.18u |
| dummy ring | 30 cap_cmim plates, 4 um deep: 16 of 11.18 by 4 um above and below the array, 10 of 4 by 11.18 um at the sides, 4 of 4 by 4 um at the corners; both plates on vss | not in the schematic; lvs drops them as shorted |
| switches | Nr Pr, Ns Ps, Nl Pl, Nh Ph from left to right, one finger each, every NMOS beside its PMOS complement | XNr to XPs, w=1.9u l=0.45u and w=3.8u l=0.4u |
| tracks | six Metal3 tracks under the switch row: share, vin, vl, vh, vdd, vss | |

The array has 5 rows of 8 live plates, C1 (A) and C2 (B) in rows ABBAABBA and BAABBAAB by turns:

| Row | Plates, left to right |
|---|---|
| 4 (top) | A B B A A B B A |
| 3 | B A A B B A A B |
| 2 | A B B A A B B A |
| 1 | B A A B B A A B |
| 0 (bottom) | A B B A A B B A |

Both centroids lie on the array's centre, so a linear gradient in either direction cancels, and every live plate has a neighbour on each side at the same distance (2.2 um MIM to MIM across a column, 6 um across a channel). The dummy plates are 4 um deep rather than a whole unit, because a live plate's edge sees only the near edge of its neighbour; against full-size dummies that saves about 3,800 um2 of the bounding box.

Each live plate's TopMetal1 top plate runs by one stub of the same size to the TopMetal1 bus of its own net in the channel above or below its row. The six channels carry vin, share, vin, share, vin and share from the bottom up, so each net has three buses of the same length; with four rows one net would have three and the other two. vin's buses leave the array on the left and share's on the right, each through TopVia1, Metal5 and Via4 onto a Metal4 spine that runs down to the net's Metal3 track. The two sides mirror each other.

The kit generator's top plate covers the whole MIM. Drawn that way in the first floor plan, the edges of neighbouring plates and the buses put 44 fF between share and vin. The script therefore sets the generator's contact coverage (ccov) so that every top plate is a 2.7 um strip down the middle of its MIM, in line with its stub. The MIM and its capacitance stay the same, and the coupling falls to 13 fF.

All bottom plates (Metal5) are vss. They are joined by one strip a row and by a frame 3.6 um outside the dummy MIM, which goes down to the vss track through Via4 and Metal4 at the lower-left corner. Each dummy top plate reaches the frame through an outward stub and one TopVia1.

The switches and the tracks lie under the bottom of the array, as the follower's kick capacitor lies over Nc, Pa and Po, which saves about 1,900 um2 against a switch row of its own. Each diffusion column rises on Metal2 to its track through Via2. Each guard ring is tied through a Metal1 pad on its left side, the NMOS rings to vss and the PMOS rings, the n-well ties, to vdd.

| Figure | Value |
|---|---|
| bounding box | 130.44 um by 107.1 um, from (0, -11) to (130.44, 96.1) |
| area (lvs, dac.area_um2) | 13,970 um2, of which the live MIM is 4,995 um2 |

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

For each transfer to halve the distance, C1 together with share's wiring and switches must equal C2 together with vin's wiring, its switches and the load that vin carries in the channel. The 13 fF from share to vin counts on C1's side twice over, because it adds its part of each p1 step to vin. share also has two switches more than vin.

The load is the extracted follower's. With vin at 1.6 V, a 10 kHz ac run on build/extracted/follower_merged.spice and circuits/bias.spice (no trim DAC) reads 20.5 fF at tt, 20.0 fF at ss_cold and 20.7 fF at ff_hot. The figure stays within 4% from 1 kHz to 100 kHz and rises above that, to 45.6 fF at 1 MHz, as node a stops following vin. The fifth p2 stays on, so the read at E23 sees the load that vin settles into, which is the low-frequency one. benches/dac_ratio.spice therefore loads vin with a fixed 20.5 fF, and its comment gives this run.

In the first floor plan, with C1's plates drawn 37 fF larger than C2's in all, the extracted ratio read 0.5027 at tt, because of the coupling and share's switches. C1's plates are now drawn 10 nm smaller than C2's, 11.17 um square, which leaves C1 6.7 fF under C2:

| Corner | ratio (0.496 to 0.504) | vin after reset, from VL | vin after bits 0 to 3, from VL |
|---|---|---|---|
| tt | 0.50008 | -0.67 mV | -0.73 mV |
| ss_cold | 0.50004 | -0.60 mV | -0.66 mV |
| ff_hot | 0.50009 | -0.98 mV | -1.05 mV |

Each row is from `signoff run signoff/dac.toml` on the extracted DAC. A step of 10 nm on all twenty C1 plates (6.7 fF) moves the ratio by about 0.0004. The channel will size C1 again once every block is extracted and simulated in it.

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

| Check | Result | Run |
|---|---|---|
| drc | no violation | `signoff run signoff/dac.toml` |
| lvs | 48 devices and 13 ports match; area 13,970 um2 | same |
| pex | 237.5 fF of wiring: share to vss 90.5 fF, vin to vss 86.9 fF, share to vin 13.2 fF, vdd to vss 9.7 fF, vin to vl 5.3 fF, every other pair under 5 fF | same |
| ratio, tt, ss_cold, ff_hot | 0.50008, 0.50004, 0.50009, extracted | same |
| fault c2_unit_on_c1 | caught by the ratio row: 0.52448 to 0.52454 at the three corners | same |
| whole sign-off | SIGNOFF PASS in 8.5 s, 17.8 CPU seconds | same |
| one dac_ratio run at tt | 0.5 CPU seconds in ngspice; 1.7 CPU seconds for the whole `signoff sim signoff/dac.toml dac_ratio --corner tt`, extraction included | `signoff sim`, and ngspice alone in a copy of its run folder |

## Planted faults

| Fault | What it does | Result |
|---|---|---|
| tests/faults/c2_unit_on_c1.patch | the first C2 plate's stub runs to the share bus, so C1 has 21 plates and C2 19 | in signoff/dac.toml: the ratio row fails at every corner (0.5245). In a copy, lvs fails too, on the areas of C1 and C2 |
| tests/faults/dac_c1_small.patch | C1's plates are drawn at 7.02 um square, so C1 is 1.5 pF | in a copy: the patch applies, the GDS builds and passes DRC, lvs fails on C1's area, and the ratio reads 0.294 at tt. It is meant for signoff/sabuf.toml, where it reaches the simulation once the DAC is simulated extracted there |

## Failures on the way

The failures met while drawing the DAC are in layout.md, with those of the other blocks.
