* Trim current DAC
.subckt trim_dac sink4 sink3 sink2 sink1 sink0 half iout vbn vdd vss

* Each group is one device of the group's total width, with one finger per unit.
* A single wide finger carries more current per um than the 1 um unit and breaks the binary ratio.

* Group 4, 16 units
Xswitch4 group4 sink4 iout vss sg13_hv_nmos w=1u l=0.45u $ small channel charge, drop of a few mV at the group current
Xgroup4 group4 vbn vss vss sg13_hv_nmos w=16u l=12u ng=16 $ 16 LSB fingers of 1 um, the area and so the mismatch of 16 units

* Group 3, 8 units
Xswitch3 group3 sink3 iout vss sg13_hv_nmos w=1u l=0.45u $ as group 4
Xgroup3 group3 vbn vss vss sg13_hv_nmos w=8u l=12u ng=8 $ 8 LSB fingers of 1 um, the area of 8 units

* Group 2, 4 units
Xswitch2 group2 sink2 iout vss sg13_hv_nmos w=1u l=0.45u $ as group 4
Xgroup2 group2 vbn vss vss sg13_hv_nmos w=4u l=12u ng=4 $ 4 LSB fingers of 1 um, the area of 4 units

* Group 1, 2 units
Xswitch1 group1 sink1 iout vss sg13_hv_nmos w=1u l=0.45u $ as group 4
Xgroup1 group1 vbn vss vss sg13_hv_nmos w=2u l=12u ng=2 $ 2 LSB fingers of 1 um, the area of 2 units

* Group 0, 1 unit
Xswitch0 group0 sink0 iout vss sg13_hv_nmos w=1u l=0.45u $ as group 4
Xgroup0 group0 vbn vss vss sg13_hv_nmos w=1u l=12u $ one LSB, 1 um of the 24 um per 10 uA vbn unit, near 0.42 uA

* Half unit
Xswitch_half group_half half iout vss sg13_hv_nmos w=1u l=0.45u $ as the group switches
Xhalf_upper group_half vbn half_middle vss sg13_hv_nmos w=1u l=12u $ two units in series give half the current
Xhalf_lower half_middle vbn vss vss sg13_hv_nmos w=1u l=12u $ with the unit's own geometry and density
.ends trim_dac
