* Replica-diode source follower
.subckt follower vin fo b vbp vbn vdd vss

* top source, node a
XPa a vbp vdd vdd sg13_hv_pmos w=270u l=4u ng=9 $ 11.25 vbp units of 24 um, 2I + 30 I_lsb = 112.5 uA

* small stage, follower and matched diode
XM1 vss vin a a sg13_hv_pmos w=800u l=4u ng=32 $ wide for gm at 56 uA, L of 4 um for low channel-length modulation; 25 um fingers for the well-tie distance
XM2 b b a a sg13_hv_pmos w=800u l=4u ng=32 $ matches M1, so Vsg cancels at trim code 16

* large stage, diode and matched follower
XM4 c c b b sg13_hv_pmos w=800u l=4u ng=32 $ as M1, carries I
XM3 vss c fo fo sg13_hv_pmos w=800u l=4u ng=32 $ matches M4

* sink and output source, I = 50 uA each
XNc c vbn vss vss sg13_hv_nmos w=120u l=12u ng=4 $ five vbn units; L of 12 um keeps I flat as node c swings with the code
XPo fo vbp vdd vdd sg13_hv_pmos w=120u l=4u ng=4 $ five vbp units of 24 um
.ends follower
