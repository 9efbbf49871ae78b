* Line switch
.subckt line_switch fo out drive driveb vdd vss

* Transmission gate
XNpass fo drive out vss sg13_hv_nmos w=16u l=0.45u ng=4 ; 460 Ohm alone at 1.9 V and ss_cold, where body effect takes most of its drive
XPpass fo driveb out vdd sg13_hv_pmos w=24u l=0.4u ng=4 ; brings the 1.9 V end under 300 Ohm, nearly off at 1.3 V
.ends
