* Cell netlist in the form that signoff writes, the follower extracted and its fingers merged
.subckt follower vin fo b vbp vbn vdd vss
X0 fo c vss fo sg13_hv_pmos ad=1.67e-10 pd=0.00091336 as=1.52e-10 ps=0.00081216 w=0.0008 l=4u pre_layout=0 ng=32
X1 c c b b sg13_hv_pmos ad=1.52e-10 pd=0.00081216 as=1.67e-10 ps=0.00091336 w=0.0008 l=4u pre_layout=0 ng=32
X3 b b a a sg13_hv_pmos ad=1.52e-10 pd=0.00081216 as=1.67e-10 ps=0.00091336 w=0.0008 l=4u pre_layout=0 ng=32
X7 vss vin a vdd sg13_hv_pmos ad=1.52e-10 pd=0.00081216 as=1.67e-10 ps=0.00091336 w=0.0008 l=4u pre_layout=0 ng=32
X15 c vbn vss vss sg13_hv_nmos ad=2.28e-11 pd=0.00012152 as=3.18e-11 ps=0.00018212 w=0.00012 l=12u pre_layout=0 ng=4
X36 vdd vbp a vdd sg13_hv_pmos ad=5.58e-11 pd=0.00030372 as=5.58e-11 ps=0.00030372 w=0.00027 l=4u pre_layout=0 ng=9
X40 fo vbp vdd vdd sg13_hv_pmos ad=2.28e-11 pd=0.00012152 as=3.18e-11
+ ps=0.00018212 w=0.00012 l=4u pre_layout=0 ng=4
Cw0 a b 3.7652e-13
Cw6 a vin 3.6131e-13
Cw9 vin a 1f
Cw28 vin vss 6.32753e-14
.ends follower

* trim_dac
.subckt trim_dac sink4 sink3 sink2 sink1 sink0 half iout vbn vdd vss
Xgroup0 group0 vbn vss vss sg13_hv_nmos w=1u l=12u
.ends trim_dac
