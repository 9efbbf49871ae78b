# Level shifter power-up state

Each controller output reaches the 3.3 V domain through one level shifter (circuits/level_shift.spice). The controller's output flop supplies both polarities on dvdd, so the shifter is a cross-coupled hv latch with two input pull-downs and two output buffers. Both outputs are buffered from the same latch node, so out and outb stay complementary whatever the inputs do.

| Port | Domain | Use |
|---|---|---|
| in, inb | dvdd | the flop's Q and QN |
| out | vdd | NMOS gate of the hv switch, high when in is high |
| outb | vdd | PMOS gate of the hv switch, complement of out |
| vdd, dvdd, vss | | supplies; dvdd biases the leak device |

## Normal operation

With in high, XNtrue pulls nodeb low, XPcomp lifts node, and out goes high after two inverters while outb goes low after three. With inb high, XNcomp pulls node low and the latch returns. Into the line switch (its gates and 10 fF of wire each side) the worst delay was 4.0 ns at ss_cold with 1.08 V inputs on the schematic with 2 um pull-downs (4.13 ns drawn and extracted with the 4 um pull-downs of layout_switches.md), and each output swings rail to rail.

At rest a shifter whose output is high draws the current of its leak device, 74 to 95 nA. A shifter whose output is low draws nothing but leakage. Fourteen shifters, the share switch's included, therefore add at most 1.4 uA to the channel's quiescent current.

## Power-up state

While neither input is high (dvdd not yet up, or the flop still undefined), the latch is held only by itself. Four devices give it one state, out low and outb high:

| Device | Size | Action |
|---|---|---|
| XPleak | hv PMOS 0.15/80 um, gate on dvdd | always on, pulls nodeb up; strongest while dvdd is down |
| XNhold | hv NMOS 0.5/2 um, gate on nodeb | pulls node down whenever nodeb is high, no current at rest |
| XCrise | cmim, 24 fF, nodeb to vdd | lifts nodeb on a fast ramp before the leak can |
| XCoutb, XCout | cmim, 24 fF outb to vdd, 13 fF out to vss | hold the outputs near their off levels while vdd is below about 0.8 V and no buffer conducts |

XPleak and XNhold make node low the only DC state with both inputs low, so the state holds for any ramp time and for any delay of dvdd. The plates cover the first few hundred nanoseconds of a fast ramp, where every node is set by its capacitances alone. The leak was 1000 times the off current of XNtrue at 85 C (58 pA at ff_hot) with 2 um pull-downs, and is about 650 times that of the 4 um ones.

## The fault

During the supply ramp every shifted phase used to follow vdd until dvdd's logic was valid. p1_high, p1_low, p2 and dac_reset were then on together, VH was shorted to VL through the DAC switches, and the line switch was closed. With hundreds of channels on one pair of gamma lines, this loads the references at every power-up. The old latch was symmetric and had no preferred state, so both of its nodes rose with vdd until the inputs became a valid pair.

## Power-up bench

benches/powerup.spice ramps vdd from zero in tramp (1 us and 1 ms), with the bias block, the follower and trim DAC, the DAC (VL and VH through 1 kOhm, ramped with vdd), the line switch with the panel line (3 kOhm and 10 pF), the share switch (doc/notes/share_switch.md) from out to a 20 fF bus, and the shifters of dac_reset, p1_high, p1_low, p2, drive and share (the last inside the share switch). Each shifter is fed by the kit's sg13g2_dfrbp_1 on dvdd through 10 fF of wire on Q and QN, held in reset with rst_n low through 200 Ohm and no clock. dac_reset, which is set under reset, is read at Q_N of a reset flop. The deck runs twice, once with dvdd ramping with vdd and once with dvdd starting only when vdd is up.

scripts/powerup.py reads both runs and takes a switch as conducting while its NMOS gate is above 0.4 V or its PMOS gate more than 0.4 V below vdd. It prints the worst of the two runs:

| Figure | Meaning |
|---|---|
| overlap_ns | time with two or more of the four DAC phases conducting |
| switch_on_ns | time with the line switch conducting |
| share_on_ns | time with the share switch conducting |
| vh_vl_charge_pc | charge drawn from VH, an upper bound on the charge passed to VL |
| off_gate_max_v | largest turn-on drive seen on the gates of p1_high, p1_low, p2, drive and share (0.4 V would count as on) |
| overlap_together_ns, overlap_lag_ns | overlap of each run |

## Results

`signoff sim signoff/sabuf.toml powerup --corner CORNER`, one corner at a time, with the share switch in place. The shifters, switches, flops and bias are schematics, and the DAC, follower and trim DAC are extracted.

| Corner | tramp | overlap_ns | switch_on_ns | share_on_ns | vh_vl_charge_pc | off_gate_max_v |
|---|---|---|---|---|---|---|
| tt | 1 us | 0 | 0 | 0 | 0.0053 | 0.294 |
| tt | 1 ms | 0 | 0 | 0 | 0.0055 | 0.150 |
| ss_cold | 1 us | 0 | 0 | 0 | 0.0053 | 0.299 |
| ss_cold | 1 ms | 0 | 0 | 0 | 0.0053 | 0.175 |
| ff_hot | 1 us | 0 | 0 | 0 | 0.0037 | 0.274 |
| ff_hot | 1 ms | 0 | 0 | 0 | 0.026 | 0.053 |

The share switch's gates stay at least 0.15 V short of the 0.4 V rule at every corner (doc/notes/share_switch.md), and off_gate_max_v is still set by other gates: the line switch's, and the DAC phases' at ff_hot with the 1 ms ramp. The earlier table, before the share switch, read 0 to 0.016 pC from VH. A copy of the tt 1 us run with the share switch removed reads 0.0053 pC as well, so the charge moved with an earlier change, not with the share switch.

With the shifter as it was before this change, the same bench at ss_cold reads:

| tramp | overlap_ns | switch_on_ns | vh_vl_charge_pc |
|---|---|---|---|
| 1 us | 1391 | 1377 | 93 |
| 1 ms | 1206930 | 1188430 | 67836 |

Level shifter alone (benches/level_shift.spice, kit buffer and inverter drive, line switch load):

| Corner | delay_ns | rise / fall (ns) | edge_ns | swing_v | idle_na |
|---|---|---|---|---|---|
| tt | 2.80 | 2.63 / 0.67 | 0.19 | 3.30 | 73.9 |
| ss_cold | 4.02 | 3.85 / 1.02 | 0.20 | 3.30 | 95.0 |
| ff_hot | 2.51 | 2.35 / 0.53 | 0.20 | 3.60 | 81.7 |

delay_ns is the worst of out and outb both ways, and the outb fall is always the slowest edge.

Line switch alone (benches/switch.spice):

| Corner | 1.3 V (Ohm) | 1.6 V (Ohm) | 1.9 V (Ohm) | leak_pa |
|---|---|---|---|---|
| tt | 150 | 172 | 213 | 0.03 |
| ss_cold | 137 | 168 | 229 | 0.003 |
| ff_hot | 143 | 152 | 166 | 25.9 |

## Rows and their reasons

| Row | Limit | Reason |
|---|---|---|
| powerup_overlap | 0 ns | no two DAC phases on together at power-up |
| powerup_switch | 0 ns | the line stays disconnected until the controller drives it |
| powerup_share | 0 ns | the line stays off the share bus until the controller closes the share switch |
| level_shift_delay | 5 ns | 4% of the one-cycle gap between DAC phases at 8 MHz, 0.25% of the 2 us settling budget |
| level_shift_swing | 3.25 V | every hv switch needs its gate at the rail |
| level_shift_idle | 200 nA | fourteen shifters then take 1.1% of the 260 uA quiescent limit |
| switch_ron | 500 Ohm | with the 3 kOhm line, a 0.6 V step settles to 6 mV in 0.16 us |
| switch_leak | 1000 pA | 0.3 mV on the 10 pF line over a 3 us conversion |
| share_ron | 2000 Ohm | a 0.58 V difference between lines falls to 6 mV in 0.23 us, 13% of the 1.8 us share phase at 10 MHz (doc/notes/share_switch.md) |
| share_leak | 1000 pA | as switch_leak |

## Run cost

CPU seconds of each `signoff sim` command (user time, including signoff itself): powerup 16 to 20 s for both ramps, level_shift 3.3 s, switch 1.1 s, at every corner. With the share switch: powerup 24 s at tt, 36 s at ss_cold and 25 s at ff_hot, switch 1.5 to 1.9 s.

## Design failures met

- A latch with only the leak and hold devices resolved the wrong way on the 1 us ramp (out reached 2.7 V at tt) and was put right only near the end of the ramp. The cause was node's larger gate capacitance to vdd. XCrise was added.
- The PMOS gates then lagged vdd by up to 0.47 V near 0.73 V of vdd on the 1 us ramp, 20.7 ns of overlap at tt by the 0.4 V rule. No buffer conducts there, so outb sat where its capacitances divided vdd. XCoutb and XCout were added.
- A 13 fF plate from node to vss slowed the rising edge into the line switch to 4.8 ns at ss_cold. It was removed and XCrise enlarged from 13 to 24 fF, which brought the edge to 4.0 ns.
- The leak device with its gate on vss drew 225 nA in the out-high state. With its gate on dvdd it draws 74 to 95 nA and is still strongest while dvdd is down.

## Not covered

dvdd leading vdd was not run; the flops are then defined before the latch powers up, and the inputs are a valid pair. One channel run at tt with this shifter (`signoff sim signoff/sabuf.toml channel --corner tt`, schematic) took 93 CPU seconds and read iq_ua 199.7 and err_max_mv 0.84. It was not repeated with the old shifter, so the change in run time is not known.

The bench runs with a 100 pA current tolerance (abstol=1e-10) and without KLU. Once vin and fo lost their estimated wire loads (the follower is drawn), the ss_cold run with the 1 ms ramp stopped with 'timestep too small' on dac_reset_hv at 256 us (sign-off at commit 273f2fd). With abstol=1e-10 alone that run finished, but the tt run with the 1 ms ramp stopped on vh at 242 us (sign-off at commit 34cd478). Rerun from their run folders, the 1 ms ramps at all three corners:

| Options | tt | ss_cold | ff_hot |
|---|---|---|---|
| KLU, abstol=1e-10 | stopped at 242 us | 6.8 s | 4.9 s |
| KLU, abstol=1e-10, rshunt=1e12 | 6.4 s | stopped at 289 us | 5.1 s |
| no KLU, abstol=1e-10 | 5.9 s | 7.6 s | 5.8 s |
| KLU, abstol=1e-10, step limit tramp/1000 | 12.7 s | 12.8 s | 13.1 s |

Every run that finished read overlap_ns and switch_on_ns 0. Without KLU the 1 us ramps also finish at all three corners (9 to 10 s) with zero overlap. scripts/powerup.py now refuses a record whose supply ends short of SIGNOFF_VDD: the stopped tt run had left a record up to 242 us, from which it had printed zero overlap (signoff voided that run for its ngspice error, so no figure reached the sign-off).
