* Level shifter
.subckt level_shift in out outb vdd dvdd vss

* Input complement
Xinvert inb in dvdd vss sg13g2_inv_1 ; kit cell, the only device on dvdd

* Pull-downs
XNtrue nodeb in vss vss sg13_hv_nmos w=2u l=0.45u ; three times the pull-up current with 1.08 V of gate drive at ss_cold
XNcomp node inb vss vss sg13_hv_nmos w=2u l=0.45u ; matches the true side

* Cross-coupled pull-ups
XPtrue nodeb node vdd vdd sg13_hv_pmos w=0.5u l=2u ; long and narrow so the pull-down always wins
XPcomp node nodeb vdd vdd sg13_hv_pmos w=0.5u l=2u ; matches the true side

* Output buffers
XNout1 mid node vss vss sg13_hv_nmos w=1u l=0.45u ; light load on the cross-coupled node
XPout1 mid node vdd vdd sg13_hv_pmos w=2u l=0.4u ; twice the NMOS for the lower hole mobility
XNout2 out mid vss vss sg13_hv_nmos w=4u l=0.45u ; drives the line switch gates (about 0.1 pF) in 2 ns
XPout2 out mid vdd vdd sg13_hv_pmos w=8u l=0.4u ; twice the NMOS
XNoutb1 midb nodeb vss vss sg13_hv_nmos w=1u l=0.45u ; same chain as out
XPoutb1 midb nodeb vdd vdd sg13_hv_pmos w=2u l=0.4u ; same chain as out
XNoutb2 outb midb vss vss sg13_hv_nmos w=4u l=0.45u ; same chain as out
XPoutb2 outb midb vdd vdd sg13_hv_pmos w=8u l=0.4u ; same chain as out
.ends
