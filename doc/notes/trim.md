# Trim DAC

The trim DAC (circuits/trim_dac.spice) sinks current from node b of the follower, so that each code moves one unit of current from M2 to M1 and the offset at the line rises with the code. Code k sinks 31 - k units of about 0.07 uA, and the half unit adds half a unit during the calibration search. A balance source returns 15 units to node b at every code, so the net current is zero at code 16 and Pa carries exactly 2I. Each group sinks while its control input is high, so the controller drives the inverted code.

The units do not sit on vbn. They mirror a small generator inside the block whose current is a PMOS Vsg over an rppd resistor, and that current falls with temperature. The step is twice the unit current over M1's gm, and M1, in moderate inversion, loses gm as it warms, so units on the PTAT vbn current gave a step that grew by 1.68 times from ss_cold to ff_hot. With the generator the step stays within 1.03 to 1.29 mV over the corners and the four crossings.

| Port | Direction | Function |
|---|---|---|
| sink4 to sink0 | input | group 4 (16 units) to group 0 (1 unit) on while high |
| half | input | half unit on while high |
| iout | output | net sunk current, node b: 16 - k units, from +16 to -15 |
| vbn | input | NMOS bias line from the bias block |
| vdd, vss | supply | |

## Generator

Xsink, one gate on vbn, draws about 1 uA through Xreference. Xpass closes a loop that holds Xreference at that current, so the voltage across Xresistor is Xreference's Vsg, and Xresistor's current, about 1.1 uA at tt, flows through Xpass into Xdiode. The units mirror Xdiode.

| Device | Size | Reason |
|---|---|---|
| Xsink | 2.4 um by 12 um | vbn density, about 1 uA |
| Xreference | 4 um by 2 um | W/L 2 at 1 uA: its Vsg falls with temperature about as fast as M1's gm (attempts below) |
| Xpass | 4 um by 1 um | little capacitance on the compensated drain |
| Xresistor | rppd 0.5 um by 1450 um, 0.75 MOhm | 0.81 V of Vsg gives 1.1 uA at tt |
| Xcompensation | cmim 15 um by 15 um, about 0.34 pF | dominant pole at Xreference's drain |
| Xdiode | 16 unit fingers, 8 um by 12 um | a unit carries 1/16 of the generator current |

The generator needs no start-up circuit of its own: once vbn is up, Xsink pulls Xreference's drain down and turns Xpass on. The start-up bench loads vbn with the trim DAC and times its current with the others: with units of 0.5 um by 28 um the gate capacitance on the units' line held the trim current 1% off until 3.5 to 4.3 us after a 1 us ramp, against the 3 us row, and units of 0.5 um by 12 um bring it to 1.2 to 2.1 us (`signoff sim signoff/sabuf.toml startup --corner tt,ss_cold,ff_hot --at tramp=1u`). The generator draws about 2 uA from vdd: the channel bench at tt (`signoff sim signoff/sabuf.toml channel --corner tt --schematic`) reads iq_ua 54.83 against 52.79 with the units on vbn, the rest of the channel unchanged.

The generator current and the vbn current both scale as 1/R, so the resistor corners move the unit current and the follower's current together. vbn now carries only Xsink's gate from this block, where it used to carry the 31.5 unit gates; if you size the vbn filter on its load, count that.

Loop stability comes from an `.ac` run of the bias block and the generator alone at each corner, with the loop opened at Xpass's gate through 1 GH and driven through 1 F (a trial deck, not kept in the project):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| unity-gain frequency (MHz) | 2.8 | 2.4 | 3.3 |
| phase margin (degrees) | 84 | 85 | 83 |

The four crossings read 83 to 85 degrees. Without Xcompensation the loop crosses at 103 MHz with 6 degrees of margin at tt.

## Balance source

The first follower took the 15 mid-code units from a share of Pa (2I + 30 units). With units that follow the generator and a Pa that follows the bias reference, the mid-code offset then moved with temperature: -4.8 mV at ss_cold and +5.6 mV at ff_hot, -0.5 mV at tt (trim bench, code 16). Xbalance_feed, 15 unit fingers on the units' line, draws 15 units through the PMOS diode Xbalance_diode, and Xbalance_source returns them to iout, so Pa is 2I and the mid-code offset reads -1.17, -0.61 and +0.64 mV at ss_cold, tt and ff_hot. Both PMOS are 4 um by 8 um: L of 8 um keeps the returned current flat as node b moves with the code, and the pair's mismatch is one more term that the calibration trims. The model sweeps the trim DAC with every group off and takes that base current out of each group's sweep (model/bench.py).

## Sizing

Every unit is 0.5 um by 12 um on the generator's gate line, the geometry of Xdiode's fingers. L of 12 um, the least the plan allows for the units' output resistance, keeps the current flat as node b moves with the code and keeps the gate line's capacitance small enough for the bias start-up. Each binary group is one device of the group's total width with one finger per unit (group 4 is 8 um with 16 fingers), so a group has the area, and so the mismatch, of its separate units. Each finger keeps the unit's 0.5 um width, because a single wide finger carries more current per um than the unit. The half unit is two units in series. The switches are 1 um by 0.45 um for a small channel charge.

## Running the trim bench

The trim bench (benches/trim.spice) holds vin at 1.6 V through 1 kOhm, loads the follower with the line switch and the line, and solves the operating point at all 32 codes with the half unit off. You run it with `signoff sim signoff/sabuf.toml trim --corner tt,ss_cold,ff_hot --schematic`, and at the crossings with `signoff sim crossings/crossings.toml trim --corner ss_cold_typ,ff_hot_low,ss_hot_bcs,ff_cold_wcs --samples 0 --schematic`. It prints the offset at every code as it runs, then every step along the trim's overall direction (step_mv), and the reach below and above the code-16 offset.

## Results

One run of each of the two commands above on the final trim DAC (units of 0.5 um by 12 um, the balance source), with the follower extracted: the corners at commit 7dae994 and the crossings in `make crossings` at commit 194b575 (crossings.md). The aim, beyond the rows, is 10% inside each limit: every step at most 1.35 mV and each reach at least 13.2 mV.

| Corner or crossing | step_mv, least | step_mv, largest | reach_down_mv | reach_up_mv |
|---|---|---|---|---|
| tt | 1.152 | 1.157 | 18.46 | 17.32 |
| ss_cold | 1.221 | 1.229 | 19.58 | 18.36 |
| ff_hot | 1.082 | 1.085 | 17.32 | 16.25 |
| ss_cold_typ | 1.268 | 1.277 | 20.34 | 19.07 |
| ff_hot_low | 1.027 | 1.030 | 16.45 | 15.43 |
| ss_hot_bcs | 1.282 | 1.288 | 20.54 | 19.28 |
| ff_cold_wcs | 1.038 | 1.043 | 16.64 | 15.60 |
| limit (rows at tt, ss_cold, ff_hot) | 0.5 | 1.5 | 12 | 12 |

The largest step over the smallest is 1.14 over the three corners and 1.25 over all seven. The aim holds everywhere: the largest step is 1.288 mV at ss_hot_bcs, and the smallest reach is 15.43 mV at ff_hot_low. The balance source and the shorter units raised every step by about 5%, since M1 and M2 now carry I at mid-code instead of I + 15 units.

The figures below are from attempt 2, before the balance source and the shorter units.

Other benches, schematic, each run once with the units on vbn (in a copy of the project) and once with the generator, the rest of the channel the same:

| Bench and figure | Units on vbn | Generator |
|---|---|---|
| noise at ff_hot, out_uv (`signoff sim signoff/sabuf.toml noise --corner ff_hot --schematic`) | 110.58 | 111.35 |
| channel at tt, iq_ua | 52.79 | 54.83 |
| channel at tt, err_max_mv | 1.66 | 1.60 |

The model bench at tt (`signoff sim signoff/sabuf.toml model --corner tt --schematic`), which runs each trim group through model/blocks.py, reads code_err_max_mv 0.566, monotonic 1, agree_mv 0.047, noise_uv 100.86 and coupling 0.192, with trim code 21 from both the model and the transistors.

## Attempts

Each attempt is one run of the two trim commands above on the schematic, with the follower at 12 uA branches. The spread is the largest step over the smallest, over the three corners and over all seven conditions.

| Attempt | Units | Spread, corners | Spread, all seven | Largest step (mV) | Smallest reach (mV) |
|---|---|---|---|---|---|
| 0 | on vbn, 0.5 um by 28 um | 1.68 | 1.90 | 1.529 at ss_hot_bcs | 12.10 at ff_cold_wcs |
| 1 | generator, Xreference 2 um by 2 um, Xresistor 1600 um | 1.08 | 1.30 | 1.247 at ss_hot_bcs | 14.45 at ff_cold_wcs |
| 2 | generator, Xreference 4 um by 2 um, Xresistor 1450 um (kept) | 1.14 | 1.26 | 1.225 at ss_hot_bcs | 14.64 at ff_hot_low |

Steps (least to largest) and reaches (down, up) in mV; attempt 2's are in the Results table:

| Condition | Attempt 0 steps | Attempt 0 reaches | Attempt 1 steps | Attempt 1 reaches |
|---|---|---|---|---|
| tt | 1.100 to 1.105 | 17.63, 16.51 | 1.089 to 1.094 | 17.46, 16.35 |
| ss_cold | 0.860 to 0.863 | 13.78, 12.91 | 1.129 to 1.140 | 18.14, 16.95 |
| ff_hot | 1.437 to 1.444 | 23.04, 21.58 | 1.057 to 1.060 | 16.92, 15.87 |
| ss_cold_typ | 0.901 to 0.905 | 14.45, 13.53 | 1.177 to 1.188 | 18.91, 17.66 |
| ff_hot_low | 1.370 to 1.377 | 21.97, 20.57 | 0.999 to 1.002 | 15.99, 15.01 |
| ss_hot_bcs | 1.521 to 1.529 | 24.38, 22.84 | 1.244 to 1.247 | 19.91, 18.68 |
| ff_cold_wcs | 0.806 to 0.809 | 12.91, 12.10 | 0.963 to 0.969 | 15.45, 14.45 |

Attempt 0 missed trim_step at ss_hot_bcs and trim_reach_up at ff_cold_wcs, both crossings. Attempt 1 held the temperature flat, so the remaining spread is the process: at ss the generator's Vsg is higher and M1's gm lower, and both raise the step, while the resistor corners add about 5% each way. Attempt 2's wider Xreference falls a little faster with temperature, which trades the ss_hot_bcs and ff_cold_wcs ends against ss_cold_typ and ff_hot_low. Trial runs of the trim bench's codes with the units on vbn and with Xreference 4 to 20 um wide (not kept in the project), added in proportion, showed that a share of each unit left on vbn lowers the spread over all seven by 1% at most, since ss_hot_bcs and ff_cold_wcs end both ranges; so every unit mirrors the generator. Output noise at ff_hot read 111.40 uV with attempt 1 and 111.35 uV with attempt 2, against 110.58 uV with the units on vbn.

## Planted fault

tests/faults/trim_group_short.patch makes group 4 one unit short. Since the trim DAC is drawn and simulated extracted, the patch changes layout/trim_dac.tcl, not the schematic: one of group 4's 16 units in the array is drawn as a dummy. The [[fault]] entry trim_group_short in signoff/trim_dac.toml applies it to a copy of the project, rebuilds the GDS and expects the spread row on the trim DAC alone to fail. Codes 15 and 16 then sink the same current, so the step between them falls to zero: -0.025 nA at tt and ss_cold and +0.020 nA at ff_hot against about 70 nA (layout_trim_dac.md, `signoff run signoff/trim_dac.toml`), and the fault is caught at every corner. lvs of the trim DAC would fail on it too.

signoff/sabuf.toml no longer carries this fault. It simulates the trim DAC from the merged netlist that `make layout` writes after signoff's match, and a layout that no longer matches its schematic stops that build, so a layout fault can't reach the trim_step row there.

Before the trim DAC was drawn, the same fault on the schematic failed trim_step in signoff/sabuf.toml at every corner:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| step_mv, code 15 to 16 | -0.0001 | -0.0001 | 0.0005 |
| step_mv, the other 30 | 1.095 to 1.099 | 1.160 to 1.171 | 1.027 to 1.030 |
| reach_down_mv | 16.44 | 17.47 | 15.42 |

These figures are from `signoff sim signoff/sabuf.toml trim --corner tt,ss_cold,ff_hot --schematic` in a patched copy, on attempt 2's trim DAC; the sign-off at commit 104b945 read the step from code 15 to 16 at -0.0004, -0.0004 and +0.0003 mV on the final one, before it was drawn.

## Design failures

**Single-finger groups broke the binary ratio.** With each group as one finger of the group's width (16 um by 12 um for group 4), the trial at tt gave steps from 1.108 to 2.138 mV, the largest at code 15 to 16, and -22.87 mV at code 0 against -17.80 mV with separate units. The 1 um unit carries less current per um than a wide finger. The groups now have one finger per unit, and the offsets match those of 31 separate units within 0.001 mV at every code at tt.

**Mid-code offset off by 6 mV at tt.** With the 12 uA follower and the trim generator, the trim bench read -6.1 mV at code 16 at tt (schematic). M1 carried 0.29 uA less than M2 and M3 0.37 uA less than M4: Pa and Po, sized on the vbp density, carried a few per cent less against Nc than the densities promise; the bias diodes have narrower fingers and other drain voltages, and which of these it is was not separated. Pa and Po were widened to balance them at tt, and the balance source then replaced Pa's share of the trim units (Balance source, above).
