# Supply rejection

The psrr bench (benches/psrr.spice) gives the small-signal gain from vdd to the far end of the 3 kOhm and 10 pF line, from 100 Hz to 100 MHz, with `.ac`. The channel sits in its state after a conversion at mid-scale, as in the noise bench: the DAC holds vin with the fifth p2 still on, vin floats on the hold capacitance (1.6 V through a 1 GH inductor), the trim is at code 16 with the half unit off, the comparator is parked, the line switch is on and the share switch is off. The bias block drives vbp and vbn with the channel's estimated wire loads. Only vdd carries the ac signal, while dvdd, vh and vl stay quiet. The follower, DAC, trim DAC and comparator are simulated extracted, and the bias and both switches from their schematics.

## Running it

You run it at one corner with `signoff sim signoff/sabuf.toml psrr --corner tt` (or ss_cold, ff_hot). A run takes about 11 s. The bench writes the spectrum to psrr.dat in its run folder (frequency in Hz, gain in dB), and `scripts/datasheet_plots.py RUN --plots psrr` draws doc/psrr.png from the psrr folders of a sign-off run.

| Figure | Meaning |
|---|---|
| psrr_worst_db | highest gain from vdd to the far end, 1 kHz to 10 MHz |
| psrr_worst_hz | its frequency, on the sweep's grid of 50 points a decade |
| psrr_1k_db, psrr_100k_db, psrr_1meg_db, psrr_10meg_db | gain at 1 kHz, 100 kHz, 1 MHz and 10 MHz |

The figures are printed only when every measurement found its value. No row judges them yet.

## Results

One run at each corner with `signoff sim signoff/sabuf.toml psrr --corner CORNER` at commit f93e604 (extracted follower, DAC, trim DAC and comparator; schematic bias and switches):

| Figure | Aim | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| psrr_worst_db | -40 | -26.9 | -27.1 | -26.8 |
| psrr_worst_hz | | 1.26 MHz | 1.20 MHz | 1.26 MHz |
| psrr_1k_db | | -48.6 | -49.4 | -48.3 |
| psrr_100k_db | | -36.9 | -36.8 | -37.1 |
| psrr_1meg_db | | -27.3 | -27.4 | -27.1 |
| psrr_10meg_db | | -44.0 | -44.3 | -43.7 |

The aim of -40 dB from 1 kHz to 10 MHz is missed at every corner, from about 63 kHz to 5.5 MHz. 50 mV of ripple at 1.26 MHz moves the line by about 2.2 mV.

## Path at the worst frequency

At 1.26 MHz two paths of nearly equal size add almost in phase. The trim DAC's balance source gives -32.7 dB alone, because its gate net balance_gate carries 149 fF of extracted wiring to the trim group drains (75 fF to group 4), so vdd moves its Vsg by -15 dB at 1 MHz and pushes about 0.9 uA per volt of vdd into node b. The bias lines give -32.9 dB alone, because the core's PMOS gate supplies the charging current of the 88 fF body capacitance of the 920 um core_pmos_shift resistor to vss, so vbp and vbn each carry about -31 dB of vdd after their filters, and their gains to the line (+1.86 from the Vsg of Pa and Po, -1.86 from vbn) cancel only in part.

These shares come from diagnostic copies of the tt run, with one group of supply pins carrying the ac signal at a time (the parts add up to the whole):

| Supply pins rippled alone | 1 kHz | 100 kHz | 1.26 MHz | 10 MHz |
|---|---|---|---|---|
| bias block and follower | -57.7 | -38.9 | -32.9 | -53.8 |
| trim DAC | -73.4 | -51.6 | -32.7 | -54.0 |
| trim DAC, balance diode and source only | -73.4 | -50.9 | -33.2 | -53.6 |
| DAC, comparator, line and share switch | -53.1 | -53.9 | -47.8 | -46.3 |
| all | -48.6 | -36.9 | -26.9 | -44.0 |

On the bias side, the Vsg of core_pmos_gate carries -37.1 dB of vdd at 100 kHz and -20.2 dB at 1 MHz. With core_pmos_shift replaced by an ideal 480 kOhm resistor (diagnostic only) it carries -58.2 dB at 100 kHz, and vbn falls from -37.4 to -53.7 dB. vbp also has capacitance of its own to vss (the 30 fF wire estimate, the body ends of filter_p and source_shift), so its ripple exceeds vbn's and the follower's cancellation fails. With vbp and vbn taken from ideal sources and the balance gate shielded (diagnostic only), the worst reads -40.9 dB at tt.

Below 20 kHz the floor of -48 to -49 dB is vin's share (vdd reaches the floating hold node through the DAC, comparator and switch devices whose wells or gates sit at vdd, -52 dB on vin at 1 kHz) added to the follower's own share through the output conductance of its sources. Near 10 MHz the line switch's wells and the line's own pole set the figure.

## Trials

Each trial is a modified copy of the run folders in a scratch folder, with the signoff deck and cells of the same corner. None is in the project. The psrr figures are the worst from 1 kHz to 10 MHz.

| Trial | Change | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| as built | | -26.9 | -27.1 | -26.8 |
| A | the balance_gate route of the trim DAC shielded, its wiring to other nets moved to vdd | -32.1 | -32.6 | -31.5 |
| D | core_pmos_shift, source_shift and filter_p of the bias drawn over an n-well at vdd (body terminal at vdd) | -28.2 | -28.4 | -28.1 |
| B | A and D | -34.5 | -35.3 | -33.8 |
| C | B, and the vbp route shielded by vdd (its 30 fF wire estimate to vdd instead of vss) | -39.6 | -39.8 | -39.4 |

Trial C, the best, misses the aim by 0.2 to 0.6 dB, now at 1.51 MHz. At 1.26 MHz on its tt copy the parts are -43.4 dB from the bias block and follower, -50.1 dB from the line and share switch, -51.5 dB from the parked comparator, -52.4 dB from the trim DAC and -56.5 dB from the DAC, so no single path is left to mend.

Cost of each trial, from the same copies of the noise and startup benches (one run at each corner, both supply ramps for start-up):

| Trial | Quiescent current | Area | output_noise (uV, tt, ss_cold, ff_hot) | bias_startup (us, 1 us ramp; the 1 ms ramp reads 0) |
|---|---|---|---|---|
| as built | 55.15 uA at tt in the psrr deck | | 97.01, 86.72, 108.64 | 1.71, 2.22, 1.30 |
| A | unchanged | a shield track beside balance_gate in the trim DAC, not drawn | 97.21, 86.89, 108.87 | 1.87, 2.43, 1.41 |
| D | unchanged, vbp and vbn at the same operating point | an n-well under 1370 um of 0.5 um rppd, not drawn (the bias is a schematic) | 97.01, 86.72, 108.64 | 1.93, 2.48, 1.46 |
| C | unchanged, 55.15 uA | A, D and a vdd track beside vbp over its 300 um | 97.21, 86.89, 108.87 | 2.08, 2.68, 1.57 |

No trial costs current, and the noise rises by 0.2 uV at most. Each slows the start-up, most likely because the moved resistor bodies and the shield put capacitance on vdd that the supply ramp couples into the bias and trim nodes, and trial C leaves 0.32 us of the 3 us at ss_cold. Whether the kit's rppd may sit over an n-well, and how the extraction names its body terminal, is not checked here and must be when the bias is drawn.

## Design failures

**Aim missed.** vdd reaches the line at -27 dB near 1.2 MHz at every corner, against the aim of -40 dB. The causes are the trim DAC's balance_gate wiring to the group drains and the vdd ripple on the bias core's PMOS gate that reaches vbp and vbn unequally (both above). The fix proposed is trial C: shield balance_gate in the trim DAC's layout, draw the PMOS-side shift and filter resistors of the bias over an n-well at vdd, and route vbp beside vdd. It reaches -39.4 dB at worst, so the aim stays missed until the remaining paths (parked comparator, switch wells, the bias common mode) are cut as well.

## With every block drawn

With the bias, trim DAC and every other block drawn and extracted (commit 6e65b74), `signoff sim signoff/sabuf.toml psrr --corner CORNER` reads a worst of -27.2, -27.5 and -26.9 dB at 1.26, 1.15 and 1.32 MHz at tt, ss_cold and ff_hot, and -48.6, -49.4 and -48.3 dB at 1 kHz. The mend of the two paths above was not attempted on the drawn blocks; the aim of -40 dB stays missed.
