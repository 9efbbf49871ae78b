sabuf output noise at mid-scale with the DAC holding vin
.option method=gear reltol=1e-4

* supplies and bias
Vdd vdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Xbias vbp vbn vdd 0 bias

* gamma references through 1 kOhm
Vh vh_source 0 1.9
Rh vh_source vh 1k
Vl vl_source 0 1.3
Rl vl_source vl 1k

* DAC holding vin, every switch open
Xdac vh vl vin 0 vdd 0 vdd 0 vdd 0 vdd vdd 0 dac

* The hold node floats on the DAC capacitors after a conversion. A 1 GH inductor, which makes no noise,
* sets its DC level without shunting it from 1 kHz up.
Vhold hold 0 1.6
Lhold hold vin 1G

* follower with the trim at code 16, comparator parked, line switch on
Xfollower vin fo b vbp vbn vdd 0 follower
Xtrim 0 vdd vdd vdd vdd 0 b vbn vdd 0 trim_dac
Xcomparator fo vin 0 0 cmp_out vbn vdd dvdd 0 comparator
Xswitch fo out vdd 0 vdd 0 line_switch

* panel line
Rline out far 3k
Cline far 0 10p

* rppd alone, to show that it makes thermal noise
Xprobe probe 0 0 rppd w=0.5u l=20u b=0
Iprobe 0 probe 1u

.control
op
let resistance = v(probe)/1u
noise v(far) vh dec 20 1k 10meg
setplot noise2
let total = onoise_total*1e6
echo "out_uv = $&total"
noise v(probe) iprobe lin 2 1k 2k
setplot noise3
let density = onoise_spectrum[0]*1e9
echo "rppd_ohm = $&resistance"
echo "rppd_noise_nv = $&density"
.endc
.end
