* Replica-diode source follower
.subckt follower vin fo b vbp vbn vdd vss

* top source, node a
XPa a vbp vdd vdd sg13_hv_pmos w=60u l=4u ng=10 $ ten fingers of the vbp diode's 6 um by 4 um, 2I = 24.5 uA, since the trim DAC returns the mid-code units itself

* small stage, follower and matched diode
XM1 vss vin a a sg13_hv_pmos w=120u l=4u ng=8 $ 480 um2 of gate, about 1.4 pF against 7.5 pF of DAC, so vin follows node a by under 0.2 V/V; L of 4 um for low channel-length modulation
XM2 b b a a sg13_hv_pmos w=120u l=4u ng=8 $ matches M1, so Vsg cancels at trim code 16

* large stage, diode and matched follower
XM4 c c b b sg13_hv_pmos w=120u l=4u ng=8 $ as M1, carries I
XM3 vss c fo fo sg13_hv_pmos w=120u l=4u ng=8 $ matches M4

* sink and output source, I = 12 uA each
* Pa, Po and Nc are whole fingers of the bias diodes that set vbp and vbn. A finger's current per um
* depends on its width, and differently at each temperature: with wider fingers the mirror ratios
* moved by 0.8% from -20 to 85 C, 2 mV of mid-code offset after the trim (doc/notes/offset_drift.md).
XNc c vbn vss vss sg13_hv_nmos w=30u l=12u ng=5 $ five fingers of the vbn diode's 6 um by 12 um, I = 12.3 uA; L of 12 um keeps I flat as node c swings with the code
XPo fo vbp vdd vdd sg13_hv_pmos w=30u l=4u ng=5 $ five vbp diode fingers, I; 12 uA slews the 10 pF line at 1.2 V/us

* kick divider on node c
* When the line switch closes, fo jumps toward the line's old level and M3's gate-source capacitance
* kicks node c, which the diodes carry back through b to node a and so to vin. 1 pF on c about halves
* that share; node c still follows b within 20 ns (1/gm of M4).
Xkick c vss cap_cmim w=26u l=26u $ about 1 pF, near M3's gate capacitance
.ends follower
