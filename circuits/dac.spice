* Serial charge-redistribution DAC
.subckt dac vh vl vin dac_reset dac_resetb p1_high p1_highb p1_low p1_lowb p2 p2b vdd vss

* sampling capacitor C1, charged to VH or VL in p1
XC1 share vss cap_cmim w=37.85u l=37.85u mm_ok=1 $ C2 plus the residual vin load, so sharing halves

* hold capacitor C2 on vin, 2 pF
XC2 vin vss cap_cmim w=36.5u l=36.5u mm_ok=1 $ 2 pF, kT/C near 45 uV

* reset, vin to VL
XNr vin dac_reset vl vss sg13_hv_nmos w=1u l=0.45u $ minimum charge, injection near 0.1 mV
XPr vin dac_resetb vl vdd sg13_hv_pmos w=2u l=0.4u $ twice the NMOS, balances its charge

* p1, C1 to VH
XNh share p1_high vh vss sg13_hv_nmos w=1u l=0.45u $ as XNr
XPh share p1_highb vh vdd sg13_hv_pmos w=2u l=0.4u $ as XPr

* p1, C1 to VL
XNl share p1_low vl vss sg13_hv_nmos w=1u l=0.45u $ as XNr
XPl share p1_lowb vl vdd sg13_hv_pmos w=2u l=0.4u $ as XPr

* p2, C1 shared with C2
XNs vin p2 share vss sg13_hv_nmos w=1u l=0.45u $ as XNr
XPs vin p2b share vdd sg13_hv_pmos w=2u l=0.4u $ as XPr
.ends dac
