* Serial charge-redistribution DAC
.subckt dac vh vl vin dac_reset dac_resetb p1_high p1_highb p1_low p1_lowb p2 p2b vdd vss

* sampling capacitor C1, charged to VH or VL in p1
* 20 unit plates in the common-centroid array of layout/dac.tcl. So that sharing halves, C1 with
* share's wiring and switches equals C2 with vin's and the loads on vin, less twice the 12 fF from
* share to vin. In the ten-row array vin's wiring to vss is 4 fF over share's, so C1's plates are
* 20 nm wider than C2's, 13.4 fF in all.
XC1_1 share vss cap_cmim w=11.2u l=11.2u mm_ok=1 $ C2's unit and 20 nm, sized on the channel's ratio with every block extracted
XC1_2 share vss cap_cmim w=11.2u l=11.2u mm_ok=1 $ C2's unit and 20 nm, sized on the channel's ratio with every block extracted
XC1_3 share vss cap_cmim w=11.2u l=11.2u mm_ok=1 $ C2's unit and 20 nm, sized on the channel's ratio with every block extracted
XC1_4 share vss cap_cmim w=11.2u l=11.2u mm_ok=1 $ C2's unit and 20 nm, sized on the channel's ratio with every block extracted
XC1_5 share vss cap_cmim w=11.2u l=11.2u mm_ok=1 $ C2's unit and 20 nm, sized on the channel's ratio with every block extracted
XC1_6 share vss cap_cmim w=11.2u l=11.2u mm_ok=1 $ C2's unit and 20 nm, sized on the channel's ratio with every block extracted
XC1_7 share vss cap_cmim w=11.2u l=11.2u mm_ok=1 $ C2's unit and 20 nm, sized on the channel's ratio with every block extracted
XC1_8 share vss cap_cmim w=11.2u l=11.2u mm_ok=1 $ C2's unit and 20 nm, sized on the channel's ratio with every block extracted
XC1_9 share vss cap_cmim w=11.2u l=11.2u mm_ok=1 $ C2's unit and 20 nm, sized on the channel's ratio with every block extracted
XC1_10 share vss cap_cmim w=11.2u l=11.2u mm_ok=1 $ C2's unit and 20 nm, sized on the channel's ratio with every block extracted
XC1_11 share vss cap_cmim w=11.2u l=11.2u mm_ok=1 $ C2's unit and 20 nm, sized on the channel's ratio with every block extracted
XC1_12 share vss cap_cmim w=11.2u l=11.2u mm_ok=1 $ C2's unit and 20 nm, sized on the channel's ratio with every block extracted
XC1_13 share vss cap_cmim w=11.2u l=11.2u mm_ok=1 $ C2's unit and 20 nm, sized on the channel's ratio with every block extracted
XC1_14 share vss cap_cmim w=11.2u l=11.2u mm_ok=1 $ C2's unit and 20 nm, sized on the channel's ratio with every block extracted
XC1_15 share vss cap_cmim w=11.2u l=11.2u mm_ok=1 $ C2's unit and 20 nm, sized on the channel's ratio with every block extracted
XC1_16 share vss cap_cmim w=11.2u l=11.2u mm_ok=1 $ C2's unit and 20 nm, sized on the channel's ratio with every block extracted
XC1_17 share vss cap_cmim w=11.2u l=11.2u mm_ok=1 $ C2's unit and 20 nm, sized on the channel's ratio with every block extracted
XC1_18 share vss cap_cmim w=11.2u l=11.2u mm_ok=1 $ C2's unit and 20 nm, sized on the channel's ratio with every block extracted
XC1_19 share vss cap_cmim w=11.2u l=11.2u mm_ok=1 $ C2's unit and 20 nm, sized on the channel's ratio with every block extracted
XC1_20 share vss cap_cmim w=11.2u l=11.2u mm_ok=1 $ C2's unit and 20 nm, sized on the channel's ratio with every block extracted

* hold capacitor C2 on vin, 3.75 pF
* With C1 on vin after the last transfer, the 7.5 pF hold keeps vin's coupling to node a through M1's
* 1.5 pF of gate under 0.2 at ff_hot, where bcs plates are smallest.
XC2_1 vin vss cap_cmim w=11.18u l=11.18u mm_ok=1 $ one twentieth of 3.75 pF, 2500 um2 in all
XC2_2 vin vss cap_cmim w=11.18u l=11.18u mm_ok=1 $ one twentieth of 3.75 pF, 2500 um2 in all
XC2_3 vin vss cap_cmim w=11.18u l=11.18u mm_ok=1 $ one twentieth of 3.75 pF, 2500 um2 in all
XC2_4 vin vss cap_cmim w=11.18u l=11.18u mm_ok=1 $ one twentieth of 3.75 pF, 2500 um2 in all
XC2_5 vin vss cap_cmim w=11.18u l=11.18u mm_ok=1 $ one twentieth of 3.75 pF, 2500 um2 in all
XC2_6 vin vss cap_cmim w=11.18u l=11.18u mm_ok=1 $ one twentieth of 3.75 pF, 2500 um2 in all
XC2_7 vin vss cap_cmim w=11.18u l=11.18u mm_ok=1 $ one twentieth of 3.75 pF, 2500 um2 in all
XC2_8 vin vss cap_cmim w=11.18u l=11.18u mm_ok=1 $ one twentieth of 3.75 pF, 2500 um2 in all
XC2_9 vin vss cap_cmim w=11.18u l=11.18u mm_ok=1 $ one twentieth of 3.75 pF, 2500 um2 in all
XC2_10 vin vss cap_cmim w=11.18u l=11.18u mm_ok=1 $ one twentieth of 3.75 pF, 2500 um2 in all
XC2_11 vin vss cap_cmim w=11.18u l=11.18u mm_ok=1 $ one twentieth of 3.75 pF, 2500 um2 in all
XC2_12 vin vss cap_cmim w=11.18u l=11.18u mm_ok=1 $ one twentieth of 3.75 pF, 2500 um2 in all
XC2_13 vin vss cap_cmim w=11.18u l=11.18u mm_ok=1 $ one twentieth of 3.75 pF, 2500 um2 in all
XC2_14 vin vss cap_cmim w=11.18u l=11.18u mm_ok=1 $ one twentieth of 3.75 pF, 2500 um2 in all
XC2_15 vin vss cap_cmim w=11.18u l=11.18u mm_ok=1 $ one twentieth of 3.75 pF, 2500 um2 in all
XC2_16 vin vss cap_cmim w=11.18u l=11.18u mm_ok=1 $ one twentieth of 3.75 pF, 2500 um2 in all
XC2_17 vin vss cap_cmim w=11.18u l=11.18u mm_ok=1 $ one twentieth of 3.75 pF, 2500 um2 in all
XC2_18 vin vss cap_cmim w=11.18u l=11.18u mm_ok=1 $ one twentieth of 3.75 pF, 2500 um2 in all
XC2_19 vin vss cap_cmim w=11.18u l=11.18u mm_ok=1 $ one twentieth of 3.75 pF, 2500 um2 in all
XC2_20 vin vss cap_cmim w=11.18u l=11.18u mm_ok=1 $ one twentieth of 3.75 pF, 2500 um2 in all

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

