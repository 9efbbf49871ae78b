* Serial charge-redistribution DAC
.subckt dac vh vl vin dac_reset dac_resetb p1_high p1_highb p1_low p1_lowb p2 p2b vdd vss

* sampling capacitor C1, charged to VH or VL in p1
XC1 share vss cap_cmim w=50.19u l=50.19u mm_ok=1 $ C2 plus the 25 fF that vin's load adds in the channel with the extracted follower, so sharing halves

* hold capacitor C2 on vin, 3.75 pF
XC2 vin vss cap_cmim w=50u l=50u mm_ok=1 $ 3.75 pF; with C1 on vin after the last transfer, the 7.5 pF hold keeps vin's coupling to node a through M1's 1.5 pF of gate under 0.2 at ff_hot, where bcs plates are smallest

* reset, vin to VL
XNr vin dac_reset vl vss sg13_hv_nmos w=1.9u l=0.45u $ settles 7.5 pF to VL within the 125 ns reset cycle; width scales with C, so injection over C stays
XPr vin dac_resetb vl vdd sg13_hv_pmos w=3.8u l=0.4u $ twice the NMOS, balances its charge

* p1, C1 to VH
XNh share p1_high vh vss sg13_hv_nmos w=1.9u l=0.45u $ as XNr
XPh share p1_highb vh vdd sg13_hv_pmos w=3.8u l=0.4u $ as XPr

* p1, C1 to VL
XNl share p1_low vl vss sg13_hv_nmos w=1.9u l=0.45u $ as XNr
XPl share p1_lowb vl vdd sg13_hv_pmos w=3.8u l=0.4u $ as XPr

* p2, C1 shared with C2
XNs vin p2 share vss sg13_hv_nmos w=1.9u l=0.45u $ as XNr
XPs vin p2b share vdd sg13_hv_pmos w=3.8u l=0.4u $ as XPr
.ends dac
