# Comparator layout

You build the comparator with `make build/layout/comparator.gds`, which runs layout/comparator.tcl in Magic. The script places the kit's device generators (sg13_hv_pmos, sg13_hv_nmos and rppd) through layout/devices.tcl and draws every wire itself: source and drain columns drop on Metal3 jumpers to Metal2 tracks in the channel below their row, gate strips rise on Metal3 jumpers to tracks in the channel above, and the tracks reach Metal3 spines at the left edge or at the latch axis. It writes build/layout/comparator.gds and, beside it, comparator_extblock.gds (see the loads below). `signoff extract signoff/comparator.toml comparator` then writes build/extracted/comparator.spice. Neither is committed.

The block is 75.9 um wide and 137.7 um tall, 10,451 um2, against 181.7 by 123.3 um (22,394 um2) before the resize. It fits the 80 um column; it misses the 8,000 um2 aim by 31%, mostly in its seven wiring channels (see the last section). The script has 407 lines against 734 before, 55%.

## Matching

| Part | Matching | Why |
|---|---|---|
| Input pair (XPpairp, XPpairn) | each device two halves of two 20 um fingers, ABBA in one vdd well, a dummy finger at each end; each half has tail at both edge columns and its drain in the middle, and the gate jumpers of the right halves mirror those of the left | a linear gradient cancels between the two devices, every outer finger has the same neighbour, and junctions and wiring of the two devices match |
| Loads (XRloadp, XRloadn) | each load 18 segments of 0.5 um by 15 um in series, ABBA nine times, a dummy segment at each end | both loads span the array and share one centroid |
| Latch | every device of the p side (set inverter, PMOS and NMOS cross pair, latch input, resets, half of the clock device) has its twin at the mirrored place about one vertical axis; the latch's own nets run on spines at the axis in mirrored order; each twin track spans the mirror image of its twin | a drawn asymmetry of the latch reaches the input divided only by the preamplifier gain |
| Twin tracks | a lane holds a twin pair on either side of the axis (sidep/siden, decidep/deciden, setb/resetb), or twins on their own lanes sit palindromically about a common net between rails or static lines | each twin has its twin's neighbours, so neither output of the preamplifier or the latch carries more coupling than the other |

## Floor plan

| Row | y (um) | Devices, left to right |
|---|---|---|
| 1 | 7.0 | dummy, Pp, Pn, Pn, Pp, dummy (one well); park p, input gate p (NMOS, PMOS), input gate n (PMOS, NMOS), park n |
| 2 | 40.3 | load array, 38 segments at a 1.5 um pitch, x 17.0 to 73.0 um, 15.9 um high |
| 3 | 62.4 | tail a, diode, tail b, bias park (one well); bias switch, sink, tail park |
| 4 | 81.7 | latch PMOS: set inverter, cross, input, clock half, axis at x = 39.7 um, then the mirror; clock gate PMOS |
| 5 | 104.0 | latch NMOS: set inverter, decide reset, side reset, cross, axis, mirror; clock gate NMOS, latch park |
| 6 | 125.2 | set-reset latch PMOS and enable PMOS left of the axis spines; output PMOS on its dvdd well, then the set-reset latch, clear, enable and output NMOS right of them |

Ring centre lines sit 1.5 um apart between devices of one well or of one type, and 3.54 um apart across a well edge.

| Channel | Lanes, bottom to top (gates of the row below; columns of the row above) |
|---|---|
| 1 | vdd, gatep, outp/inp, tail, outn/inn, gaten, vss |
| 2 | enb, gatep, en, gaten, vss; vdd, outp, vss, outn, vdd |
| 3 | vdd, tail, pbias, sink, vss |
| 4 | vbn, pbias, en, enb; vdd, setb/resetb, decidep/deciden, sidep/siden, latchtail, clockb |
| 5 | clk, en, vdd, decidep, outp, clockb, outn, deciden, vss; vss, setb/resetb/stack, sidep/siden, decidep/deciden, latchtail, clockb |
| 6 | clk, en, enb, vdd, decidep, clockb, deciden, vss; vdd, result, resultb, enb, out, dvdd, holda/holdb, vss |
| 7 | setb, resetb, result, resultb, en, enb |

A lane "a/b" carries two nets whose extents the script checks at least 0.6 um apart, and it stops with an error if they are not, or if a net reaches two channels with no spine. The left spines carry, left to right, vss, outp, vdd, outn, en, gatep, tail, gaten, enb, clk, clockb, pbias, result and resultb; the axis spines carry setb, decidep, sidep, latchtail, siden, deciden and resetb, and setb and resetb pass row 6 between its two groups to reach channel 7.

| Device | Drawn as | Schematic |
|---|---|---|
| XPpairp, XPpairn | two halves of two fingers, 20 um by 1.5 um | w=80u l=1.5u ng=4 |
| pair dummies | one finger, 20 um by 1.5 um, every terminal on its ring | not in the schematic |
| XRloadp, XRloadn | 18 rppd segments each, 0.5 um by 15 um, bar 0, no guard ring | w=0.5u l=270u |
| load dummies | two rppd segments, both ends on vss | not in the schematic |
| XPdiode, XPtaila, XPtailb | two fingers of 4 um by 2 um | w=8u l=2u |
| XNsink | two fingers of 6 um by 6 um | w=12u l=6u ng=2 |
| XPinputp, XPinputn | four fingers of 4 um by 1 um | w=16u l=1u ng=4 |
| XPclock | two devices of one 4 um finger, one each side of the axis | w=8u l=0.4u |
| every other device | one finger, its schematic size | as drawn |

lvs merges parallel fingers and series segments and drops the shorted dummies, so the schematic keeps its sizes. Every device has the generator's guard ring as its well or substrate tie; where a rail source sits at an edge column, a Metal1 strip joins ring and column, elsewhere a Metal1 pad beside the ring takes a jumper to the vdd or vss track. Only XPout's well is on dvdd.

The kit's Magic writes rppd without its EXTBlock layer (111/0), and the segments are then no devices. The script writes a GDS cell holding one EXTBlock rectangle over the array, 0.18 um around the resistor poly, to $layout_dir/comparator_extblock.gds, and reads it back with `gds readonly true`, which keeps its layer in the output. The generator's Metal2 pads on a 0.5 um segment are under Metal2's least area, so the script widens each to 0.5 um.

| Port | Layer | Where |
|---|---|---|
| inp | Metal2 | right end of the inp lane in channel 1, x 61.7 um |
| inn | Metal2 | right end of the inn lane in channel 1, x 71.2 um |
| clk, en, vdd, vss | Metal3 | tops of their left spines, x 0 to 10 um |
| out, vbn, dvdd | Metal2 | left edge of their tracks, x 0.3 um |

## Checks

`signoff run signoff/comparator.toml` runs the kit's KLayout DRC deck, LVS by Netgen against circuits/comparator.spice, capacitance extraction, and the decision bench (benches/comparator_decision.spice) at tt, ss_cold and ff_hot on Magic's netlist. The bench runs the comparator alone with fo - vin at +2 and -2 mV at vin 1.6, 1.3 and 1.9 V, and counts the wrong decisions.

Run at e69cd53, `signoff run signoff/comparator.toml -j 1`, extracted:

| Check | Result |
|---|---|
| drc | no violation |
| lvs | matched |
| area (comparator.area_um2) | 10,451 um2, 75.9 um by 137.7 um |
| pex (comparator.wiring_fF) | 781 fF, against 1512 fF before |
| decision at tt, ss_cold, ff_hot | wrong = 0 at each, six of six right |
| verdict | SIGNOFF PASS, 69 s of wall time on one core |

Twin nets in the extracted netlist at e69cd53 (build/extracted/comparator.spice, total capacitance):

| Net | fF | Twin | fF |
|---|---|---|---|
| outp | 58.2 | outn | 56.4 |
| gatep | 50.2 | gaten | 49.7 |
| decidep | 41.8 | deciden | 43.5 |
| sidep | 18.4 | siden | 18.4 |
| setb | 27.5 | resetb | 31.0 |

## The netlist that the channel benches simulate

scripts/merge_fingers.py, run on build/extracted/comparator.spice, merges Magic's 67 MOS fingers into 47 devices and drops the 2 shorted pair dummies; the 38 rppd segments and the wiring capacitors are kept, so each segment keeps a mismatch draw of its own. XPtaila and XPtailb, parallel in the schematic, become one device of 16 um and four fingers.

## Where the area goes

The rows take about 60 um of the 137.7 um height (21.6, 15.9, 7.6, 5.6, 3.6 and 5.6 um) and the seven channels with their gaps about 78 um; the left spines take 16 um of the width. Reaching 8,000 um2 needs the wiring inside the rows, over the devices, rather than in channels of their own, or pair fingers of 10 um (row 1 11.6 um tall) with the input gates moved out of row 1.

## Failures on the way

**Decided high at -2 mV.** The first redraw (591784b) passed DRC and LVS but decided high at fo - vin = -2 mV at every vin, and every offset sample at ff_hot read high before the ramp started. In channel 1 outn ran beside gatep for the whole channel (7.2 fF against 3.0 fF from outp), in channel 4 deciden ran beside clockb (9.2 fF), and decidep sat beside outn in channel 5. The lanes now hold twin pairs across the axis or put twins palindromically about a common net between rails or static lines; the decision bench then read six of six right at the three corners.

**A smaller pair.** With 14 um pair fingers (6249c63) row 1 was 6 um lower and the block 9,995 um2, but the comparator read 1.03 mV of offset sigma at ff_hot (comparator.md); the 20 um fingers are back.

The failures met while drawing the first comparator are in layout.md, with those of the other blocks.
