sabuf DAC ratio, one conversion of code 16 into the follower's vin load
.option method=gear reltol=1e-4

* Timing
* Edges E0 to E23 of an 8 MHz conversion as the controller makes them (README, Conversion timing),
* E0 at t0: the previous conversion's p2 falls at E0, dac_reset is high from E1 to E2, bit k's p1
* from E(3+4k) to E(4+4k) and its p2 from E(5+4k) to E(6+4k), and the fifth p2 from E21 on. vin is
* read at E23, where the channel connects the line.
.param t0=100n period=125n edge=2n

* supply
Vdd vdd 0 {vdd}

* gamma references through 1 kOhm
Vh vh_source 0 1.9
Rh vh_source vh 1k
Vl vl_source 0 1.3
Rl vl_source vl 1k

* phases, 0 to vdd in 2 ns through 1 kOhm, the level shifter's output
* reset, E1 to E2
Vreset reset_source 0 pwl(0 0 {t0+period} 0 {t0+period+edge} {vdd} {t0+2*period} {vdd} {t0+2*period+edge} 0)
Rreset reset_source dac_reset 1k
Vresetb resetb_source 0 pwl(0 {vdd} {t0+period} {vdd} {t0+period+edge} 0 {t0+2*period} 0 {t0+2*period+edge} {vdd})
Rresetb resetb_source dac_resetb 1k

* p1_high, bit 4 only
Vhigh high_source 0 pwl(0 0 {t0+19*period} 0 {t0+19*period+edge} {vdd} {t0+20*period} {vdd} {t0+20*period+edge} 0)
Rhigh high_source p1_high 1k
Vhighb highb_source 0 pwl(0 {vdd} {t0+19*period} {vdd} {t0+19*period+edge} 0 {t0+20*period} 0 {t0+20*period+edge} {vdd})
Rhighb highb_source p1_highb 1k

* p1_low, bits 0 to 3
Vlow low_source 0 pwl(0 0
+ {t0+3*period} 0 {t0+3*period+edge} {vdd} {t0+4*period} {vdd} {t0+4*period+edge} 0
+ {t0+7*period} 0 {t0+7*period+edge} {vdd} {t0+8*period} {vdd} {t0+8*period+edge} 0
+ {t0+11*period} 0 {t0+11*period+edge} {vdd} {t0+12*period} {vdd} {t0+12*period+edge} 0
+ {t0+15*period} 0 {t0+15*period+edge} {vdd} {t0+16*period} {vdd} {t0+16*period+edge} 0)
Rlow low_source p1_low 1k
Vlowb lowb_source 0 pwl(0 {vdd}
+ {t0+3*period} {vdd} {t0+3*period+edge} 0 {t0+4*period} 0 {t0+4*period+edge} {vdd}
+ {t0+7*period} {vdd} {t0+7*period+edge} 0 {t0+8*period} 0 {t0+8*period+edge} {vdd}
+ {t0+11*period} {vdd} {t0+11*period+edge} 0 {t0+12*period} 0 {t0+12*period+edge} {vdd}
+ {t0+15*period} {vdd} {t0+15*period+edge} 0 {t0+16*period} 0 {t0+16*period+edge} {vdd})
Rlowb lowb_source p1_lowb 1k

* p2, held from the previous conversion until E0, then bits 0 to 4
Vp2 p2_source 0 pwl(0 {vdd} {t0} {vdd} {t0+edge} 0
+ {t0+5*period} 0 {t0+5*period+edge} {vdd} {t0+6*period} {vdd} {t0+6*period+edge} 0
+ {t0+9*period} 0 {t0+9*period+edge} {vdd} {t0+10*period} {vdd} {t0+10*period+edge} 0
+ {t0+13*period} 0 {t0+13*period+edge} {vdd} {t0+14*period} {vdd} {t0+14*period+edge} 0
+ {t0+17*period} 0 {t0+17*period+edge} {vdd} {t0+18*period} {vdd} {t0+18*period+edge} 0
+ {t0+21*period} 0 {t0+21*period+edge} {vdd})
Rp2 p2_source p2 1k
Vp2b p2b_source 0 pwl(0 0 {t0} 0 {t0+edge} {vdd}
+ {t0+5*period} {vdd} {t0+5*period+edge} 0 {t0+6*period} 0 {t0+6*period+edge} {vdd}
+ {t0+9*period} {vdd} {t0+9*period+edge} 0 {t0+10*period} 0 {t0+10*period+edge} {vdd}
+ {t0+13*period} {vdd} {t0+13*period+edge} 0 {t0+14*period} 0 {t0+14*period+edge} {vdd}
+ {t0+17*period} {vdd} {t0+17*period+edge} 0 {t0+18*period} 0 {t0+18*period+edge} {vdd}
+ {t0+21*period} {vdd} {t0+21*period+edge} 0)
Rp2b p2b_source p2b 1k

* DAC under test
Xdac vh vl vin dac_reset dac_resetb p1_high p1_highb p1_low p1_lowb p2 p2b vdd 0 dac

* vin load
* 20.5 fF, the extracted follower's load on vin, from one ac run at tt (signoff sim): vin at 1.6 V dc
* with 1 V ac at 10 kHz into build/extracted/follower_merged.spice as make layout builds it, biased by
* circuits/bias.spice, no trim DAC, read as -imag(i(vin)) / (2 pi f). The same run read 20.0 fF at
* ss_cold and 20.7 fF at ff_hot, and stays within 4% from 1 kHz to 100 kHz; above that node a stops
* following vin and the load rises. The fifth p2 stays on, so the read at E23 sees the load that vin
* settles into, the low-frequency one.
Cload vin 0 20.5f

* vin starts at mid-scale; the held p2 carries it to C1
.ic v(vin)=1.6

.control
save v(vin) v(vh) v(vl)
tran 1n 3000n

* A failed meas keeps the value it had, so each starts from -1 and is checked before use.
let vin_reset = -1
let vin_before = -1
let vin_read = -1
let vh_read = -1
let vl_read = -1
* at E3, E19 and E23 with t0 at 100 ns
meas tran vin_reset find v(vin) at=475n
meas tran vin_before find v(vin) at=2475n
meas tran vin_read find v(vin) at=2975n
meas tran vh_read find v(vh) at=2975n
meas tran vl_read find v(vl) at=2975n
let found = 1
foreach name vin_reset vin_before vin_read vh_read vl_read
  if $name < 0
    echo "dac_ratio: $name not measured"
    let found = 0
  end
end
if found = 0
  quit 1
end

* reset level before bit 0's p1, vin after bit 3, and the ratio after the fifth transfer
let reset_error_mv = (vin_reset - vl_read) * 1000
let low_error_mv = (vin_before - vl_read) * 1000
let ratio = (vin_read - vl_read) / (vh_read - vl_read)
echo "dac_ratio: vin $&vin_read V, VH $&vh_read V, VL $&vl_read V at E23"
echo "reset_error_mv = $&reset_error_mv"
echo "low_error_mv = $&low_error_mv"
echo "ratio = $&ratio"
.endc
.end
