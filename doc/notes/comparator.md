# Comparator offset and its bench

## Design

The comparator is a PMOS preamplifier with rppd loads and a clocked PMOS-input latch behind it, with a set-reset latch and an output stage on dvdd. It reaches fo and vin through hv transmission gates that close only while en is high. Its tail is mirrored from vbn, so the tail current tracks the bias and the load drop (I times R, both set by rppd) moves only with absolute temperature. The comparator works only during the power-up calibration, so its offset only has to stay well inside the calibration's budget; its pair has 120 um2 of gate where it had 450 um2, for an offset sigma of 0.54 to 0.57 mV over the three corners against the comparator_offset limit of 1 mV. The aim was near 0.7 mV at the worst corner; the next smaller pair tried, 84 um2, read 1.03 mV at ff_hot.

| Part | Size | Why |
|---|---|---|
| Input pair | 80 um by 1.5 um, four fingers of 20 um | 120 um2 gives 0.58 mV of pair threshold sigma (4.5 mV um over the root of the area, times the root of 2), the largest part of the offset; 1.5 um keeps the kit's 3 nm length mismatch at 0.2% of the current. 84 um2 read 1.03 mV at ff_hot (see below) |
| Loads | rppd 0.5 um by 270 um, 140 kOhm | 1.4 V at 10 uA as before, on half the old poly area; drawn as 18 segments each, common-centroid |
| Latch inputs | 16 um by 1 um, four fingers | 1.6 mV sigma, divided by the preamplifier gain |
| Latch cross pairs | PMOS 4 um by 0.8 um, NMOS 2 um by 1 um | 3.6 and 7 mV sigma, reduced by the latch input gain |
| Tail | sink 12 um by 6 um on vbn (the W/L of two bias sink units, 10 uA) into a PMOS mirror of 8 um by 2 um and gain 2 | 20 uA while enabled; a quarter of the old gate area at the same W/L, since the tail current needs no precision |

With en low every internal node sits at a rail, the tail and latch draw no current, and the input gates are open.

## Bench

benches/comparator.spice runs the comparator from the bias block (`Xbias vbp vbn vdd 0 bias`, loaded by the comparator alone). clk (2 MHz) and en have 2 ns edges through 1 kOhm. The sequence:

| Time | Step |
|---|---|
| 0 | operating point and 1 MHz ac with en low: load and leakage on vin |
| 0.35 us | en rises |
| 1.85 us | hold switch opens, vin floats on 2 pF |
| 1.99 to 3.49 us | three decisions with fo flat: kickback |
| 3.65 to 9.15 us | fo ramps through 2 kOhm from -2.6 to +2.9 mV about 1.6 V, 0.5 mV a cycle |
| 9.3 us | en falls; idle current and parking over one clock cycle from 9.75 us |

The offset is fo minus vin at the clock edge of the first decision that sets out. The bench prints figures only if out was low before the ramp, stays high from that decision to the ramp's end, and the clock edge was found. The 0.5 mV step adds 0.14 mV of quantisation sigma, 3% of a 0.55 mV offset sigma in quadrature.

| Figure | Meaning |
|---|---|
| offset_mv | input-referred offset of the sample |
| kickback_mv | drift of vin a decision, with fo flat |
| supply_off_na | comparator supply current with en low, from the transient |
| decision_ns | clock edge to out at dvdd/2, at the smallest overdrive |
| vin_load_ff | capacitance the comparator adds to vin with en low |
| vin_leakage_pa | current into the comparator from vin with en low |
| parked_mv | worst distance from a rail of ten internal nodes with en low |

## Results

Drawn comparator (the merged extracted netlist), bias block as a schematic, 30 mismatch samples a corner, at e69cd53, `signoff sim signoff/sabuf.toml comparator --corner CORNER --samples 30 -j 1`. CPU time is user plus system time of the whole command, one ngspice run at a time, on a machine shared with other jobs.

| Corner | Offset sigma | Mean | Range | Samples with a figure | Kickback a decision | decision_ns | vin_load_ff | vin_leakage_pa | CPU time |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.541 mV | 0.45 mV | -0.81 to 1.59 mV | 30 of 30 | 0.002 mV | 4.4 to 5.1 | 4.32 | 1.6 to 1.7 | 698 s |
| ss_cold | 0.560 mV | 0.44 mV | -0.82 to 1.60 mV | 30 of 30 | 0.002 mV | 4.7 to 5.3 | 4.35 | 1.6 | 674 s |
| ff_hot | 0.565 mV | 0.42 mV | -0.70 to 1.22 mV | 30 of 30 | 0.002 to 0.004 mV | 4.1 to 4.9 | 4.28 | 9.6 to 22.8 | 768 s |

The ff_hot run was made at 1264f5e, whose merged netlist is line for line that of e69cd53 (the GDS of the two commits has no difference on any layer). The limit is 1 mV; the worst corner, ff_hot, is 44% under it. supply_off_na reads 0.15 to 0.69 nA at tt, 0.17 to 0.66 nA at ss_cold and 1.2 to 1.7 nA at ff_hot, and parked_mv at most 0.003 mV.

Before the resize, at 81d66fa, the same command at ff_hot read 0.387 mV (mean 0.40 mV, -0.09 to 1.46 mV), kickback 0.013 to 0.014 mV, decision_ns 7.4 to 8.7, vin_load_ff 3.65, in 676 s of CPU. The resized comparator costs 14% more CPU time at ff_hot, 25.6 s a sample against 22.5 s, with 38 rppd segments in its netlist where there were 14; the cause was not looked into further. Its decision is about 3.5 ns faster, with half the wiring capacitance (781 fF against 1512 fF), and it adds 0.6 fF to the hold node. The CPU times of tt and ss_cold before the resize were not measured; the earlier version of this note gave about 14 s a run.

vin_leakage_pa includes the 1.6 pA that the simulator's 1 TOhm node shunts draw at 1.6 V.

## In the channel

The channel's static bench holds the comparator's merged extracted netlist; the calibration uses it to find the trim code. A first look at ss_cold with 3 of the sign-off's 20 samples, at e69cd53, `signoff sim signoff/sabuf.toml static --corner ss_cold --samples 3 -j 1` (175 s of CPU):

| Row | Limit | Result |
|---|---|---|
| calibration_offset (offset_trim_mv, mean and 3 sigma) | -5 to 5 mV | -2.79 to 2.77 mV from 3 samples (0.44, 0.61, -1.07 mV; trim codes 17, 18, 16); met |
| calibration_offset_raw | reported | -2.99 to 0.36 mV |
| static_error | 8 mV | 1.97 to 2.19 mV, met |
| calibration_time | 20 us | 16.25 us, met |

The datasheet's sign-off at bb55845 gave -1.29 to 1.48 mV for the offset after trim at ss_cold from 20 samples; 3 samples say little about the 3 sigma, and the 20-sample row was not run.

The comparator's tail hangs on vbn. `signoff sim signoff/sabuf.toml startup --corner ss_cold -j 1` at e69cd53 gives bias_startup 2.23 us at the 1 us ramp (limit 3 us) in 29 s of CPU. benches/startup.spice loads vbn with a copy of the comparator's old sink (w=24u l=12u), four times the gate area of the new one (w=12u l=6u), so this run bounds the new load from above; the bench itself was not changed here.

## Failures met

**Timestep too small at the bias.** With trapezoidal integration and KLU, runs stopped 0.6 ns into a rising clock edge, reported at a bias block cascode node (xbias.core_upper_a, sink_cascode), 5 of 30 at tt. Damping (xmu=0.3), a 0.1 fF shunt on every node (cshunt) and a larger abstol each moved the failure to another sample. Gear integration without KLU cut it to 4 of 90. The bias block sees the clock only through vbn, so the node named is probably not the cause.

**vin still settling when the ramp started.** With the hold node released 0.5 us after enable, vin drifted by about 0.2 mV a cycle for 1.5 us while vbn recovered from the enable step and the preamplifier outputs settled, coupled through the pair's gate-drain capacitance. At ff_hot vin had fallen so far that out was already high at the ramp's start in 4 of 30 samples. The hold node is now released 1.5 us after enable, as the controller's own wait does, and the ramp starts 0.8 mV lower to cover the hold switch's injection.

**Nodes between two off devices.** In the first cut the set-reset latch had a three-high NMOS stack with en at the bottom, so two of its nodes floated (one near 2.8 V) while disabled, and the operating point reported a singular matrix. result is now cleared by its own NMOS on enb, the device that is on while disabled sits at the bottom of each stack, and the clock gate has en on top.

**Timestep failures moved, not cured.** A 100 pA current tolerance (abstol) let the four failing samples finish, and the next sweep lost three others. A 1 TOhm shunt on every node (rshunt) let those finish, and the next sweep lost two more, once at the level shifter when a trial drove clk through one. Each failure sat right after a clock breakpoint. A 2 ns step limit on the transient let all 90 runs finish, at about 14 s a run against 9 s before. The cause inside ngspice's step control at the breakpoint is not found.

**Ramp off centre.** In the sign-off at 4eb0972 the drawn comparator's 90 decisions fell between 2.87 and 4.97 mV above the start of the 5.6 mV ramp: the first eight decisions of every run decided nothing, and the highest sample had 0.63 mV of ramp left. The ramp then ran from 1.5988 to 1.60265 V over 11 decisions, 0.35 mV a cycle.

**Ramp too narrow for the resized comparator.** That ramp covered about 0.7 plus and minus 1.9 mV of offset, under 3 sigma once the sigma nears 0.7 mV. It now runs from 1.5974 to 1.6029 V in the same 11 decisions, 0.5 mV a cycle; at ff_hot the 30 offsets of the resized comparator lie between -0.70 and 1.22 mV, inside the -2.3 to +3.2 mV that the ramp covers there with vin 0.3 mV under the reference.

**Every sample high before the ramp.** The first redraw (591784b) decided high at fo - vin = -2 mV in the decision bench at every vin, and every offset sample at ff_hot found out high before the ramp started: the preamplifier's and the latch's twin nets carried unequal wiring (layout_comparator.md, the failures on the way). The lanes were reordered so that twins have twin neighbours.

**A smaller pair over the limit.** With the pair at 56 um by 1.5 um (84 um2, 6249c63), the 30 samples at ff_hot read 1.03 mV, over the 1 mV limit, where 80 um by 1.5 um had read 0.565 mV (1264f5e, the same netlist as e69cd53). The threshold term alone predicts a ratio of 1.2, not 1.8. A 30-sample sigma spreads by about 13%, and the two extracted netlists give the devices different random draws, so the two figures are not paired sample by sample; the smaller W/L also lowers the preamplifier gain, which may let the latch's offset weigh more. The cause was not isolated further. The pair is back at 80 um.
