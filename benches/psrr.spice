sabuf supply rejection from vdd to the far end at mid-scale with the DAC holding vin
.option method=gear reltol=1e-4

* supplies, only vdd carries the ac signal
Vdd vdd 0 dc {vdd} ac 1
Vdvdd dvdd 0 {dvdd}
Xbias vbp vbn vdd 0 bias

* gamma references through 1 kOhm
Vh vh_source 0 1.9
Rh vh_source vh 1k $ reference source impedance of the channel benches
Vl vl_source 0 1.3
Rl vl_source vl 1k $ as Rh

* DAC holding vin, the last p2 still on
* The switch gates sit at the rails, as the level shifters' outputs do, so their overlap and well
* capacitances couple vdd onto vin and C1 as in the channel.
Xdac vh vl vin 0 vdd 0 vdd 0 vdd vdd 0 vdd 0 dac

* Hold level
* vin gets its DC level from 1.6 V through a 1 GH inductor, 630 GOhm at 100 Hz against the hold node's
* 7.5 pF, so vin floats across the band and takes whatever vdd couples onto it.
Vhold hold 0 1.6
Lhold hold vin 1G $ DC path only, open above a few Hz

* follower with the trim at code 16, comparator parked, line switch on
Xfollower vin fo b vbp vbn vdd 0 follower
Xtrim 0 vdd vdd vdd vdd 0 b vbn vdd 0 trim_dac
Xcomparator fo vin 0 0 cmp_out vbn vdd dvdd 0 comparator
Xswitch fo out vdd 0 vdd 0 line_switch

* share switch off, its bus floating at mid-scale as the line does
Xshare out share 0 dvdd vdd dvdd 0 share_switch
Vbus bus 0 1.6
Lbus bus share 1G $ as Lhold

* estimated wire loads, as in the channel; the follower's nets carry its extraction
Cwire_vbp vbp 0 30f $ bias to Pa, Po, 300 um
Cwire_vbn vbn 0 30f $ bias to Nc, the trim units and the comparator tail, 300 um
Cwire_cmp_out cmp_out 0 8f $ comparator to the controller input, 80 um

* panel line
Rline out far 3k $ the specification's line
Cline far 0 10p $ the specification's line

.control
echo "psrr: operating point"
op
let hold_level = v(vin)
let line_level = v(far)
echo "psrr: vin $&hold_level V, far end $&line_level V"

echo "psrr: ac from vdd, 100 Hz to 100 MHz"
ac dec 50 100 100meg
let gain_db = vdb(far)

* Sentinels, since a failed meas keeps its old value
let worst_db = 1e3
let worst_hz = -1
let at_1k_db = 1e3
let at_100k_db = 1e3
let at_1meg_db = 1e3
let at_10meg_db = 1e3

* Worst gain in the band and the spot frequencies
meas ac worst_db max gain_db from=1k to=10meg
meas ac worst_hz max_at gain_db from=1k to=10meg
meas ac at_1k_db find gain_db at=1k
meas ac at_100k_db find gain_db at=100k
meas ac at_1meg_db find gain_db at=1meg
meas ac at_10meg_db find gain_db at=10meg

* Spectrum for the datasheet plot, frequency and gain in dB
set wr_singlescale
set wr_vecnames
wrdata psrr.dat gain_db

* Check every meas found its value
if ( worst_db < 1e3 & worst_hz >= 1k & worst_hz <= 10meg & at_1k_db < 1e3 & at_100k_db < 1e3 & at_1meg_db < 1e3 & at_10meg_db < 1e3 )
  echo "psrr_worst_db = $&worst_db"
  echo "psrr_worst_hz = $&worst_hz"
  echo "psrr_1k_db = $&at_1k_db"
  echo "psrr_100k_db = $&at_100k_db"
  echo "psrr_1meg_db = $&at_1meg_db"
  echo "psrr_10meg_db = $&at_10meg_db"
else
  echo "psrr: a measurement found no value, no figures printed"
end
.endc
.end
