* Replica-diode source follower
.subckt follower vin fo b vbp vbn vdd vss

* top source, node a
* 2I + 30 I_lsb = 112.5 uA, so M1 and M2 share it equally at trim code 16
XPa a vbp vdd vdd sg13_hv_pmos w=270u l=4u ng=9

* small stage, follower and matched diode
* gm/Id near 11 at 56 uA, so the trim step stays near 0.85 mV cold and 1.3 mV hot; L of 4 um for low channel-length modulation
XM1 vss vin a a sg13_hv_pmos w=800u l=4u ng=20
XM2 b b a a sg13_hv_pmos w=800u l=4u ng=20

* large stage, diode and matched follower
XM4 c c b b sg13_hv_pmos w=800u l=4u ng=20
XM3 vss c fo fo sg13_hv_pmos w=800u l=4u ng=20

* sink of the large-stage diode
* L of 12 um keeps its current flat as node c swings 0.3 V with the code
XNc c vbn vss vss sg13_hv_nmos w=120u l=12u ng=4

* output source, I = 50 uA
XPo fo vbp vdd vdd sg13_hv_pmos w=120u l=4u ng=4
.ends follower
