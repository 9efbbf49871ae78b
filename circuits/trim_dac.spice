* Trim current DAC
.subckt trim_dac sink4 sink3 sink2 sink1 sink0 half iout vbn vdd vss

* The units mirror a current of Vsg over R, which falls with temperature, not the PTAT vbn current.
* The step is twice the unit current over M1's gm, and M1's gm falls as it warms.

* Vsg-over-R generator, about 1.1 uA
Xsink reference_drain vbn vss vss sg13_hv_nmos w=2.4u l=12u $ vbn density, 2.4 um per uA: about 1 uA through Xreference
Xreference reference_drain reference_gate vdd vdd sg13_hv_pmos w=4u l=2u $ W/L 2 at 1 uA: its Vsg falls with temperature about as fast as M1's gm; a wider device falls faster
Xpass unit_gate reference_drain reference_gate vdd sg13_hv_pmos w=4u l=1u $ small, for little capacitance on the drain; passes the resistor current to the diode
Xresistor vdd reference_gate vss rppd w=0.5u l=1450u b=0 $ 0.75 MOhm: Vsg of 0.81 V gives 1.1 uA at tt; drawn as 10 segments of 144.75 um in series, the same resistance with their contact heads
Xcompensation reference_drain vdd cap_cmim w=15u l=15u $ dominant pole at the drain, about 84 degrees of phase margin
Xdiode unit_gate unit_gate vss vss sg13_hv_nmos w=8u l=12u ng=16 $ 16 unit fingers, so a unit carries 1/16 of the generator current; L of 12 um, the least for the units' output resistance, keeps the 1 pF of gate on unit_gate small enough to settle within the bias start-up

* Balance source, 15 units into iout
* It returns the 15 units that code 16 sinks, so M1 and M2 carry equal currents at mid-code at every
* temperature. A share of Pa would follow the bias reference instead, and the mid-code offset would move
* by about 5 mV each way between ss_cold and ff_hot.
Xbalance_feed balance_gate unit_gate vss vss sg13_hv_nmos w=7.5u l=12u ng=15 $ 15 unit fingers, as the groups
Xbalance_diode balance_gate balance_gate vdd vdd sg13_hv_pmos w=4u l=8u $ L of 8 um for low mismatch and noise at 1 uA
Xbalance_source iout balance_gate vdd vdd sg13_hv_pmos w=4u l=8u $ matches the diode; L of 8 um keeps its current flat as node b moves with the code

* Each group is one device of the group's total width, with one finger per unit.
* A single wide finger carries more current per um than the narrow unit and breaks the binary ratio.

* Group 4, 16 units
Xswitch4 group4 sink4 iout vss sg13_hv_nmos w=1u l=0.45u $ small channel charge, drop of a few mV at the group current
Xgroup4 group4 unit_gate vss vss sg13_hv_nmos w=8u l=12u ng=16 $ 16 LSB fingers of 0.5 um, the area and so the mismatch of 16 units

* Group 3, 8 units
Xswitch3 group3 sink3 iout vss sg13_hv_nmos w=1u l=0.45u $ as group 4
Xgroup3 group3 unit_gate vss vss sg13_hv_nmos w=4u l=12u ng=8 $ 8 LSB fingers of 0.5 um, the area of 8 units

* Group 2, 4 units
Xswitch2 group2 sink2 iout vss sg13_hv_nmos w=1u l=0.45u $ as group 4
Xgroup2 group2 unit_gate vss vss sg13_hv_nmos w=2u l=12u ng=4 $ 4 LSB fingers of 0.5 um, the area of 4 units

* Group 1, 2 units
Xswitch1 group1 sink1 iout vss sg13_hv_nmos w=1u l=0.45u $ as group 4
Xgroup1 group1 unit_gate vss vss sg13_hv_nmos w=1u l=12u ng=2 $ 2 LSB fingers of 0.5 um, the area of 2 units

* Group 0, 1 unit
Xswitch0 group0 sink0 iout vss sg13_hv_nmos w=1u l=0.45u $ as group 4
Xgroup0 group0 unit_gate vss vss sg13_hv_nmos w=0.5u l=12u $ one LSB at 0.5 um by 12 um, near 0.07 uA for a 1.1 mV step at the simulated gm

* Half unit
Xswitch_half group_half half iout vss sg13_hv_nmos w=1u l=0.45u $ as the group switches
Xhalf_upper group_half unit_gate half_middle vss sg13_hv_nmos w=0.5u l=12u $ two units in series give half the current
Xhalf_lower half_middle unit_gate vss vss sg13_hv_nmos w=0.5u l=12u $ with the unit's own geometry and density
.ends trim_dac
