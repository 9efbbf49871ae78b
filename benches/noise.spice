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

* DAC holding vin, the last p2 still on
Xdac vh vl vin 0 vdd 0 vdd 0 vdd vdd 0 vdd 0 dac

* Hold level
* After a conversion vin floats on C1 and C2. It gets its DC level from the 1.6 V source through a
* 1 GH inductor, which makes no noise and is 6.3 TOhm at 1 kHz against the hold node's impedance, so
* vin floats across the band.
* The ac value only names Vhold as the noise input; the input-referred figure is not used.
Vhold hold 0 dc 1.6 ac 1
Lhold hold vin 1G

* follower with the trim at code 16, comparator parked, line switch on
Xfollower vin fo b vbp vbn vdd 0 follower
Xtrim 0 vdd vdd vdd vdd 0 b vbn vdd 0 trim_dac
Xcomparator fo vin 0 0 cmp_out vbn vdd dvdd 0 comparator
Xswitch fo out vdd 0 vdd 0 line_switch

* estimated wire loads, as in the channel; the follower's nets carry its extraction
Cwire_vbp vbp 0 30f
Cwire_vbn vbn 0 30f

* panel line
Rline out far 3k
Cline far 0 10p

* rppd of the bias filters' size, to show that it makes thermal noise
Xprobe probe 0 0 rppd w=0.5u l=115u b=0
Iprobe 0 probe dc 1u ac 1

* temperature in kelvin, for 4kTR
Bkelvin kelvin 0 v=temper+273.15

.control
echo "noise: operating point"
op
let resistance = v(probe)/1u
let thermal = sqrt(4*1.380649e-23*v(kelvin)*resistance)*1e9
set resistance = "$&resistance"
set thermal = "$&thermal"
let hold_level = v(vin)
let line_level = v(far)
echo "noise: vin $&hold_level V, far end $&line_level V"

* line noise with vin floating, with every generator's share
echo "noise: far end, vin floating"
noise v(far) vhold dec 20 1k 10meg 1
let total = onoise_total*1e6
echo "out_uv = $&total"

* line resistor's share; every block is extracted under names that the layout sets, so the rest
* of the noise is given in quadrature and the model splits it by block
let line_share = sqrt(onoise_total_rline_thermal^2 + onoise_total_rline_1overf^2)*1e6
let rest = sqrt(max(total^2 - line_share^2, 0))
echo "noise: line resistor $&line_share uV of $&total uV"
echo "line_noise_uv = $&line_share"
echo "rest_noise_uv = $&rest"

* the same with vin held by the source, for comparison
echo "noise: far end, vin held"
alter lhold = 1n
noise v(far) vhold dec 20 1k 10meg
let fixed = onoise_total*1e6
echo "out_fixed_uv = $&fixed"

* rppd density against 4kTR, from 100 kHz to 101 kHz
echo "noise: rppd probe"
noise v(probe) iprobe lin 2 100k 101k
let density = onoise_total/sqrt(1k)*1e9
echo "rppd_ohm = $resistance"
echo "rppd_noise_nv = $&density"
echo "rppd_thermal_nv = $thermal"
.endc
.end
