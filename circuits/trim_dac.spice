* Trim current DAC
.subckt trim_dac sink4 sink3 sink2 sink1 sink0 half iout vbn vdd vss

* Group 4, 16 units
Xswitch4 group4 sink4 iout vss sg13_hv_nmos w=1u l=0.45u $ small channel charge, drop of a few mV at 16 units
Xunit4_1 group4 vbn vss vss sg13_hv_nmos w=1u l=12u $ one LSB, own mismatch draw
Xunit4_2 group4 vbn vss vss sg13_hv_nmos w=1u l=12u $ one LSB, own mismatch draw
Xunit4_3 group4 vbn vss vss sg13_hv_nmos w=1u l=12u $ one LSB, own mismatch draw
Xunit4_4 group4 vbn vss vss sg13_hv_nmos w=1u l=12u $ one LSB, own mismatch draw
Xunit4_5 group4 vbn vss vss sg13_hv_nmos w=1u l=12u $ one LSB, own mismatch draw
Xunit4_6 group4 vbn vss vss sg13_hv_nmos w=1u l=12u $ one LSB, own mismatch draw
Xunit4_7 group4 vbn vss vss sg13_hv_nmos w=1u l=12u $ one LSB, own mismatch draw
Xunit4_8 group4 vbn vss vss sg13_hv_nmos w=1u l=12u $ one LSB, own mismatch draw
Xunit4_9 group4 vbn vss vss sg13_hv_nmos w=1u l=12u $ one LSB, own mismatch draw
Xunit4_10 group4 vbn vss vss sg13_hv_nmos w=1u l=12u $ one LSB, own mismatch draw
Xunit4_11 group4 vbn vss vss sg13_hv_nmos w=1u l=12u $ one LSB, own mismatch draw
Xunit4_12 group4 vbn vss vss sg13_hv_nmos w=1u l=12u $ one LSB, own mismatch draw
Xunit4_13 group4 vbn vss vss sg13_hv_nmos w=1u l=12u $ one LSB, own mismatch draw
Xunit4_14 group4 vbn vss vss sg13_hv_nmos w=1u l=12u $ one LSB, own mismatch draw
Xunit4_15 group4 vbn vss vss sg13_hv_nmos w=1u l=12u $ one LSB, own mismatch draw
Xunit4_16 group4 vbn vss vss sg13_hv_nmos w=1u l=12u $ one LSB, own mismatch draw

* Group 3, 8 units
Xswitch3 group3 sink3 iout vss sg13_hv_nmos w=1u l=0.45u $ small channel charge, drop of a few mV at 16 units
Xunit3_1 group3 vbn vss vss sg13_hv_nmos w=1u l=12u $ one LSB, own mismatch draw
Xunit3_2 group3 vbn vss vss sg13_hv_nmos w=1u l=12u $ one LSB, own mismatch draw
Xunit3_3 group3 vbn vss vss sg13_hv_nmos w=1u l=12u $ one LSB, own mismatch draw
Xunit3_4 group3 vbn vss vss sg13_hv_nmos w=1u l=12u $ one LSB, own mismatch draw
Xunit3_5 group3 vbn vss vss sg13_hv_nmos w=1u l=12u $ one LSB, own mismatch draw
Xunit3_6 group3 vbn vss vss sg13_hv_nmos w=1u l=12u $ one LSB, own mismatch draw
Xunit3_7 group3 vbn vss vss sg13_hv_nmos w=1u l=12u $ one LSB, own mismatch draw
Xunit3_8 group3 vbn vss vss sg13_hv_nmos w=1u l=12u $ one LSB, own mismatch draw

* Group 2, 4 units
Xswitch2 group2 sink2 iout vss sg13_hv_nmos w=1u l=0.45u $ small channel charge, drop of a few mV at 16 units
Xunit2_1 group2 vbn vss vss sg13_hv_nmos w=1u l=12u $ one LSB, own mismatch draw
Xunit2_2 group2 vbn vss vss sg13_hv_nmos w=1u l=12u $ one LSB, own mismatch draw
Xunit2_3 group2 vbn vss vss sg13_hv_nmos w=1u l=12u $ one LSB, own mismatch draw
Xunit2_4 group2 vbn vss vss sg13_hv_nmos w=1u l=12u $ one LSB, own mismatch draw

* Group 1, 2 units
Xswitch1 group1 sink1 iout vss sg13_hv_nmos w=1u l=0.45u $ small channel charge, drop of a few mV at 16 units
Xunit1_1 group1 vbn vss vss sg13_hv_nmos w=1u l=12u $ one LSB, own mismatch draw
Xunit1_2 group1 vbn vss vss sg13_hv_nmos w=1u l=12u $ one LSB, own mismatch draw

* Group 0, 1 unit
Xswitch0 group0 sink0 iout vss sg13_hv_nmos w=1u l=0.45u $ small channel charge, drop of a few mV at 16 units
Xunit0_1 group0 vbn vss vss sg13_hv_nmos w=1u l=12u $ one LSB, own mismatch draw

* Half unit
Xswitch_half group_half half iout vss sg13_hv_nmos w=1u l=0.45u $ as the group switches
Xhalf_upper group_half vbn half_middle vss sg13_hv_nmos w=1u l=12u $ two units in series give half the current
Xhalf_lower half_middle vbn vss vss sg13_hv_nmos w=1u l=12u $ with the unit's own geometry and density
.ends trim_dac
