* Level shifter, one output
.subckt level_shift_single in inb out mid vdd dvdd vss

* The controller's output flop gives both polarities (Q and QN), so the shifter needs no inverter of its own.
* mid is the inverse of out at low drive; level_shift builds its complement output on it. Leave it open
* where a block needs one polarity only.

* Pull-downs
* The drawn latch carries about 7 fF of wiring on each node, which a 2 um pull-down with 1.08 V of
* gate drive at ss_cold pulls through in 6 ns; at 4 um the drawn shifter meets 5 ns again.
XNtrue nodeb in vss vss sg13_hv_nmos w=4u l=0.45u ; sized for the drawn latch's wiring, six times the pull-up current at ss_cold
XNcomp node inb vss vss sg13_hv_nmos w=4u l=0.45u ; matches the true side

* Cross-coupled pull-ups
XPtrue nodeb node vdd vdd sg13_hv_pmos w=0.5u l=2u ; long and narrow so the pull-down always wins
XPcomp node nodeb vdd vdd sg13_hv_pmos w=0.5u l=2u ; matches the true side

* Power-up bias
* While neither input is high, the latch is held only by itself. The leak pulls nodeb up and the hold
* device pulls node down under a high nodeb, so node low is its only state at DC, whatever the ramp.
XPleak nodeb dvdd vdd vdd sg13_hv_pmos w=0.15u l=80u ; 75 to 95 nA with dvdd up, far above the 60 pA pull-down leakage at 85 C, stronger while dvdd is down
XNhold node nodeb vss vss sg13_hv_nmos w=0.5u l=2u ; no current at rest, as strong as XPcomp, so node drops whenever nodeb rises
XCrise nodeb vdd cap_cmim w=4u l=4u ; about 24 fF, five times node's gate coupling to vdd, lifts nodeb with a fast ramp before the leak can

* Output buffer
XNnode mid node vss vss sg13_hv_nmos w=1u l=0.45u ; light load on the latch node
XPnode mid node vdd vdd sg13_hv_pmos w=2u l=0.4u ; twice the NMOS for the lower hole mobility
XNout out mid vss vss sg13_hv_nmos w=4u l=0.45u ; drives the line switch gates (about 0.1 pF) in 2 ns
XPout out mid vdd vdd sg13_hv_pmos w=8u l=0.4u ; twice the NMOS

* Output bias for fast ramps
* Below about 0.8 V of vdd no device here conducts, and out sits where its capacitance divides vdd.
XCout out vss cap_cmim w=3u l=3u ; about 13 fF, holds out down against the driver's coupling to vdd
.ends level_shift_single
