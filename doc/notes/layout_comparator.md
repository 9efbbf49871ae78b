# Comparator layout

You build the comparator with `make build/layout/comparator.gds`, which runs layout/comparator.tcl in Magic. The script places the kit's device generators (sg13_hv_pmos, sg13_hv_nmos and rppd) and draws every wire itself: source and drain columns drop on Metal3 jumpers to Metal2 tracks in the channel below their row, gate strips rise on Metal3 jumpers to tracks in the channel above, and the tracks reach Metal3 spines. It writes build/layout/comparator.gds and, beside it, comparator_extblock.gds (see the loads below). `signoff extract signoff/comparator.toml comparator` then writes build/extracted/comparator.spice. Neither is committed.

## Matching

| Part | Matching | Why |
|---|---|---|
| Input pair (XPpairp, XPpairn) | each device in two halves of 15 fingers, ABBA in one vdd well, a dummy finger at each end; each half has its source column at its outer edge and its drain column at its inner edge, mirrored about the row's centre | a linear gradient cancels between the two devices, every outer finger has the same neighbour, and the drain and source areas and wiring of the two devices match |
| Loads (XRloadp, XRloadn) | each load six 90 um segments in series, ABBA ABBA ABBA, a dummy segment at each end | both loads span the array and share one centroid |
| Latch | every device of the p side (set inverter, PMOS and NMOS cross pair, latch input, resets, half of the clock device) has its twin at the mirrored place about one vertical axis; the latch's own nets run on spines at the axis, ordered mirror-wise; each twin track has the twin's length and neighbours | a drawn asymmetry of the latch reaches the input divided only by the preamplifier gain |

## Floor plan

| Row | y (um) | Devices, left to right |
|---|---|---|
| 1 | 5.9 | dummy, Pp, Pn, Pn, Pp, dummy; then the load array (x 153.8 to 181.2, 91 um high) |
| 2 | 31.2 | tail a, diode, tail b, bias park, bias switch, sink, tail park; then park p, input gate p (NMOS, PMOS), input gate n (PMOS, NMOS), park n |
| 3 | 66.4 | latch PMOS: set inverter, cross, input, clock half, axis at x = 49.8 um, then the mirror; then the clock gate, set-reset latch, enable and output PMOS |
| 4 | 107.7 | latch NMOS: set inverter, decide reset, side reset, cross, axis, mirror; then the latch park, clock gate, set-reset latch, clear, enable and output NMOS |

| Channel | Tracks, bottom to top |
|---|---|
| 1, below row 1 | vdd, outp, tail, outn, vss |
| 2 | gatep, vss, gaten (pair gates); vdd, tail, pbias, sink, inp, gatep, vss, gaten, inn (row 2 columns) |
| 3 | pbias, en, vbn, enb (row 2 gates); dvdd, out, result, resultb, enb, clockb, vss, vdd, setb, decidep, sidep, latchtail, siden, deciden, resetb, vdd (row 3 columns) |
| 4 | clk, en, setb, resetb, result, resultb, enb, vss, outp, vdd, outn, vss, decidep, clockb, deciden, vdd (row 3 gates); stack, holda, holdb, result, resultb, out, enb, clockb, vdd, vss, setb, decidep, sidep, latchtail, siden, deciden, resetb, vss (row 4 columns) |
| 5, above row 4 | clk, en, enb, setb, resetb, result, resultb, vss, decidep, clockb, deciden, vdd (row 4 gates) |

Twin tracks sit palindromically about a common net, with vss or vdd tracks as shields outside, so that each has its twin's neighbours. The left spines carry, left to right, vss, outp, vdd, outn, dvdd, vbn, en, enb, clk, clockb, pbias, gatep, tail, gaten, result, resultb and out; the axis spines carry setb, decidep, sidep, latchtail, siden, deciden and resetb. inp and inn have no spine: the input gates sit in row 2 beside the pair gates' channel, so the hold node's wire is one short track.

| Device | Drawn as | Schematic |
|---|---|---|
| XPpairp, XPpairn | two halves of 15 fingers, 10 um by 1.5 um | w=300u l=1.5u ng=30 |
| pair dummies | one finger, 10 um by 1.5 um, every terminal on its ring | not in the schematic |
| XRloadp, XRloadn | six rppd segments each, 1 um by 90 um, bar 0, no guard ring | w=1u l=540u |
| load dummies | two rppd segments, both ends on vss | not in the schematic |
| XPdiode, XPtaila, XPtailb | two fingers of 8 um by 4 um | w=16u l=4u |
| XNsink | two fingers of 12 um by 12 um | w=24u l=12u |
| XPinputp, XPinputn | four fingers of 4 um by 1 um | w=16u l=1u ng=2 |
| XPclock | two devices of one 4 um finger, one each side of the axis | w=8u l=0.4u |
| every other device | one finger, its schematic size | as drawn |

lvs merges parallel fingers and series segments and drops the shorted dummies, so the schematic keeps its sizes. Every device has the generator's guard ring as its well or substrate tie; where the device has a rail source at an edge column, a Metal1 strip joins ring and column, elsewhere a Metal1 pad beside the ring takes a jumper to the vdd or vss track. Only XPout's well is on dvdd.

The kit's Magic writes rppd without its EXTBlock layer (111/0), and the segments are then no devices. The script writes a GDS cell holding one EXTBlock rectangle over the array, 0.18 um around the resistor poly, to $layout_dir/comparator_extblock.gds, and reads it back with `gds readonly true`, which keeps its layer in the output.

| Port | Layer | Where |
|---|---|---|
| inp | Metal2 | right end of the inp track in channel 2, x 117 um |
| inn | Metal2 | right end of the inn track in channel 2, x 129 um |
| clk, en, out, vbn, vdd, dvdd, vss | Metal3 | tops of their left spines, x 0 to 17 um |

## Checks

`signoff run signoff/comparator.toml -j 2` runs the kit's KLayout DRC deck, LVS by Netgen against circuits/comparator.spice, capacitance extraction, and the decision bench (benches/comparator_decision.spice) at tt, ss_cold and ff_hot on Magic's netlist. The bench runs the comparator alone: vbn from 5 uA into one bias-block sink diode (12 um by 12 um, two fingers), clk and en through 1 kOhm with 2 ns edges, out on 5 fF, the first decision 4 us after en rises and then one clock cycle in three, with fo - vin at +2 and -2 mV at vin 1.6, 1.3 and 1.9 V. It prints each decision and wrong, the count of wrong ones, and stops with an error if a clock edge or an output sample is missing.

| Check | Result | Run |
|---|---|---|
| drc | no violation | sign-off run |
| lvs | 50 devices and 9 ports match | sign-off run |
| area (comparator.area_um2) | 22394 um2, 181.65 um by 123.28 um | sign-off run |
| pex (comparator.wiring_fF) | 1512 fF | sign-off run, extracted |
| decision, tt | wrong = 0, six of six right | sign-off run, extracted |
| decision, ss_cold | wrong = 0 | sign-off run, extracted |
| decision, ff_hot | wrong = 0 | sign-off run, extracted |
| wiring on inn | 2.9 fF (1.4 to gaten, 1.2 to vss, 1.1 to vdd); inp 4.4 fF | build/extracted/comparator.spice from `signoff extract` |
| one decision run | 11.8 s of CPU (11.6 user, 0.2 system), of which about 2 s is the extraction; 5.2 s on the schematic | `signoff sim signoff/comparator.toml comparator_decision --corner tt -j 1` |

Apart from the rails, the largest wiring capacitances are on gatep and gaten (123 fF each, 56 fF of it to vdd and 31 fF to vss), enb (119 fF), tail (117 fF), result and resultb (108 and 118 fF), outp and outn (107 and 101 fF), setb and resetb (65 and 74 fF) and decidep and deciden (58.2 and 57.3 fF), which is several times the latch devices' own capacitance. A trial offset ramp (not kept in the project; 40 decisions stepping fo by 0.15 mV about vin, no mismatch, extracted) found the first high decision at fo - vin = 0.21 mV at tt for vin 1.3, 1.6 and 1.9 V, 0.21 mV at ss_cold and 0.36 mV at ff_hot for vin 1.6 V; the same ramp on the schematic read 0.06 mV at tt.

benches/comparator.spice, with the comparator's merged extracted netlist in a trial configuration (not kept), no mismatch, at tt:

| Figure | Extracted | Schematic |
|---|---|---|
| offset_mv | 0.39 | 0.24 |
| kickback_mv | 0.017 | 0.019 |
| decision_ns | 8.49 | 1.58 |
| vin_load_ff | 3.69 | 1.04 |
| vin_leakage_pa | 1.66 | 1.66 |
| supply_off_na | 0.47 | 0.39 |

The probed nets (outp, outn, tail, pbias, gatep, gaten, latchtail, sidep, decidep, result) keep their names in the extracted netlist, and the offset bench ran unchanged on it. The decision is about five times slower on the extracted netlist, from the wiring on the latch and set-reset nets; the controller reads the output at the end of that clock cycle, 500 ns after the edge.

## The netlist that the channel benches simulate

scripts/merge_fingers.py, run on build/extracted/comparator.spice, merges Magic's 119 MOS fingers into 47 devices and drops the 2 shorted pair dummies; the 14 rppd segments (the two dummies with every terminal on vss among them) and 330 wiring capacitors are kept. The merged devices equal the schematic's 48 MOS in terminals, length and total width, with two differences that change nothing electrically: XPtaila and XPtailb, parallel in the schematic, become one device of 32 um and four fingers, and the finger counts are the drawn ones (XPclock 2, XNsink 2, XPdiode 2, XPinputp and XPinputn 4).

## Failures on the way

The failures met while drawing the comparator are in layout.md, with those of the other blocks.
