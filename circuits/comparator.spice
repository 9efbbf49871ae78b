* Clocked comparator
.subckt comparator inp inn clk en out vbn vdd dvdd vss

* Enable complement
XPenable enb en vdd vdd sg13_hv_pmos w=1u l=0.4u ; logic gate, light load
XNenable enb en vss vss sg13_hv_nmos w=0.5u l=0.45u ; logic gate, light load

* Input gates
XNgatep inp en gatep vss sg13_hv_nmos w=1u l=0.45u ; small, so little leakage reaches the hold node while open
XPgatep inp enb gatep vdd sg13_hv_pmos w=1u l=0.4u ; small, so little leakage reaches the hold node while open
XNgaten inn en gaten vss sg13_hv_nmos w=1u l=0.45u ; same as the inp side
XPgaten inn enb gaten vdd sg13_hv_pmos w=1u l=0.4u ; same as the inp side
XNparkp gatep enb vss vss sg13_hv_nmos w=0.5u l=0.45u ; parks the pair gate, minimum size
XNparkn gaten enb vss vss sg13_hv_nmos w=0.5u l=0.45u ; parks the pair gate, minimum size

* Tail bias from vbn
XNsink sink vbn vss vss sg13_hv_nmos w=12u l=6u ng=2 ; W/L 2 of one vbn unit for 10 uA, at a quarter of its area
XNswitch pbias en sink vss sg13_hv_nmos w=2u l=0.45u ; switches the bias branch, wide for a small drop
XPdiode pbias pbias vdd vdd sg13_hv_pmos w=8u l=2u ; 10 uA with about 0.2 V of saturation voltage; the tail needs no precision
XPtaila tail pbias vdd vdd sg13_hv_pmos w=8u l=2u ; two copies of the diode, 20 uA tail
XPtailb tail pbias vdd vdd sg13_hv_pmos w=8u l=2u ; second copy
XPparkbias pbias en vdd vdd sg13_hv_pmos w=0.5u l=0.4u ; holds the tail off while disabled
XNparktail tail enb vss vss sg13_hv_nmos w=0.5u l=0.45u ; parks the pair sources

* Preamplifier
* The pair well sits at vdd, so its bulk capacitance loads the hold node instead of coupling inp into it.
XPpairp outp gatep tail vdd sg13_hv_pmos w=80u l=1.5u ng=4 ; 120 um2 for 0.58 mV of pair threshold sigma, most of the offset; L of 1.5 um keeps the 3 nm length mismatch at 0.2%
XPpairn outn gaten tail vdd sg13_hv_pmos w=80u l=1.5u ng=4 ; matches the inp side
XRloadp outp vss vss rppd w=0.5u l=270u b=0 ; 140 kOhm, 1.4 V at 10 uA, on half the old poly area
XRloadn outn vss vss rppd w=0.5u l=270u b=0 ; matches the inp side

* Clock gating
XPnandc clockb clk vdd vdd sg13_hv_pmos w=1u l=0.4u ; logic gate
XPnande clockb en vdd vdd sg13_hv_pmos w=1u l=0.4u ; logic gate
XNnande clockb en stack vss sg13_hv_nmos w=1u l=0.45u ; doubled for the series stack, on top so the stack node parks low
XNnandc stack clk vss vss sg13_hv_nmos w=1u l=0.45u ; doubled for the series stack

* Latch
XPclock latchtail clockb vdd vdd sg13_hv_pmos w=8u l=0.4u ; feeds both sides in evaluation
XPinputp sidep outp latchtail vdd sg13_hv_pmos w=16u l=1u ng=4 ; 1.6 mV sigma, divided by the preamplifier gain
XPinputn siden outn latchtail vdd sg13_hv_pmos w=16u l=1u ng=4 ; matches the p side
XPcrossp decidep deciden sidep vdd sg13_hv_pmos w=4u l=0.8u ; regenerative pair, 3.6 mV sigma
XPcrossn deciden decidep siden vdd sg13_hv_pmos w=4u l=0.8u ; matches the p side
XNcrossp decidep deciden vss vss sg13_hv_nmos w=2u l=1u ; regenerative pair, 7 mV sigma, acts late
XNcrossn deciden decidep vss vss sg13_hv_nmos w=2u l=1u ; matches the p side

* Latch reset while the clock is low
XNresetsp sidep clockb vss vss sg13_hv_nmos w=0.5u l=0.45u ; minimum size
XNresetsn siden clockb vss vss sg13_hv_nmos w=0.5u l=0.45u ; minimum size
XNresetdp decidep clockb vss vss sg13_hv_nmos w=0.5u l=0.45u ; minimum size
XNresetdn deciden clockb vss vss sg13_hv_nmos w=0.5u l=0.45u ; minimum size
XNparklatch latchtail enb vss vss sg13_hv_nmos w=0.5u l=0.45u ; parks the latch tail

* Equal loads on the latch outputs
XPsetinvert setb decidep vdd vdd sg13_hv_pmos w=1u l=0.4u ; same on both sides, so the latch sees no load imbalance
XNsetinvert setb decidep vss vss sg13_hv_nmos w=0.5u l=0.45u ; same on both sides
XPresetinvert resetb deciden vdd vdd sg13_hv_pmos w=1u l=0.4u ; same on both sides
XNresetinvert resetb deciden vss vss sg13_hv_nmos w=0.5u l=0.45u ; same on both sides

* Set-reset latch, cleared by en
* The device that is on while disabled sits at the bottom of each stack, so no node between two off devices floats.
XPholda1 result setb vdd vdd sg13_hv_pmos w=1u l=0.4u ; logic gate
XPholda2 result resultb vdd vdd sg13_hv_pmos w=1u l=0.4u ; logic gate
XNholda1 result setb holda vss sg13_hv_nmos w=1u l=0.45u ; doubled for the series stack
XNholda2 holda resultb vss vss sg13_hv_nmos w=1u l=0.45u ; doubled for the series stack
XNclear result enb vss vss sg13_hv_nmos w=2u l=0.45u ; clears result, several times stronger than the PMOS it overrides
XPholdb1 resultb resetb vdd vdd sg13_hv_pmos w=1u l=0.4u ; logic gate
XPholdb2 resultb result vdd vdd sg13_hv_pmos w=1u l=0.4u ; logic gate
XNholdb2 resultb result holdb vss sg13_hv_nmos w=1u l=0.45u ; doubled for the series stack
XNholdb1 holdb resetb vss vss sg13_hv_nmos w=1u l=0.45u ; doubled for the series stack

* Output on dvdd
XPout out resultb dvdd dvdd sg13_hv_pmos w=4u l=0.4u ; only 1.08 V of drive at ss_cold
XNout out resultb vss vss sg13_hv_nmos w=1u l=0.45u ; full vdd drive
.ends
