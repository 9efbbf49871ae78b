* Serial charge-redistribution DAC
.subckt dac vh vl vin dac_reset dac_resetb p1_high p1_highb p1_low p1_lowb p2 p2b vdd vss

* sampling capacitor C1, charged to VH or VL in p1
* C2 plus the residual load on vin (follower gate, switch junctions, parked comparator gates), so that sharing halves exactly
XC1 share vss cap_cmim w=37.85u l=37.85u mm_ok=1

* hold capacitor C2 on vin, 2 pF
XC2 vin vss cap_cmim w=36.5u l=36.5u mm_ok=1

* reset, vin to VL
* small transmission gates, so injection stays near 0.1 mV on 4 pF
XNr vin dac_reset vl vss sg13_hv_nmos w=1u l=0.45u
XPr vin dac_resetb vl vdd sg13_hv_pmos w=2u l=0.4u

* p1, C1 to VH
XNh share p1_high vh vss sg13_hv_nmos w=1u l=0.45u
XPh share p1_highb vh vdd sg13_hv_pmos w=2u l=0.4u

* p1, C1 to VL
XNl share p1_low vl vss sg13_hv_nmos w=1u l=0.45u
XPl share p1_lowb vl vdd sg13_hv_pmos w=2u l=0.4u

* p2, C1 shared with C2
XNs vin p2 share vss sg13_hv_nmos w=1u l=0.45u
XPs vin p2b share vdd sg13_hv_pmos w=2u l=0.4u
.ends dac
