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

* Sum each device's generators. The PSP103 vector named after the device alone holds one generator only.
* The follower is extracted finger by finger under names that the layout sets, so it is not listed here.
set mos_devices = ( xbias.xsource_diode xbias.xsource_feed xbias.xpair_a xbias.xcore_mirror_a xbias.xcore_mirror_b xbias.xsink_feed xbias.xsink_diode xbias.xsource_pcascode xbias.xsink_ncascode xswitch.xnpass )
set mos_models = ( nsg13_hv_pmos nsg13_hv_nmos nsg13_hv_nmos nsg13_hv_pmos nsg13_hv_pmos nsg13_hv_pmos nsg13_hv_nmos nsg13_hv_pmos nsg13_hv_nmos nsg13_hv_nmos )
set rppd_devices = ( xbias.xfilter_p xbias.xfilter_n xbias.xdegeneration xbias.xcore_nmos_shift xbias.xcore_pmos_shift xbias.xsink_shift xbias.xsource_shift )
set generators = ( _flicker _idid _igig _rbulk _rgate _rwell _ibd _ibs _igs _igd _ididedge _rdrain _rsource _rjund _rjuns )
let share = vector(25)
set names = ( )
let index = 0
foreach device $mos_devices
  set model = $mos_models[1]
  let power = 0
  foreach generator $generators
    let power = power + onoise_total_n.{$device}.{$model}{$generator}^2
  end
  let share[$&index] = sqrt(power)*1e6
  set names = ( $names $device )
  let index = index + 1
  shift mos_models
end
foreach device $rppd_devices
  let power = "onoise_total_n.{$device}.nr1_body thermal noise"^2 + "onoise_total_n.{$device}.nr1_body 1/f noise"^2
  let power = power + "onoise_total_n.{$device}.nr1_end 1 resistance thermal noise"^2 + "onoise_total_n.{$device}.nr1_end 2 resistance thermal noise"^2
  let share[$&index] = sqrt(power)*1e6
  set names = ( $names $device )
  let index = index + 1
end
let share[$&index] = sqrt(onoise_total_rline_thermal^2 + onoise_total_rline_1overf^2)*1e6
set names = ( $names rline )
let count = index + 1
let last = count - 1
let squares = share[0,$&last]^2
let listed = sqrt(mean(squares)*length(squares))
echo "noise: listed generators $&listed uV of $&total uV"

* largest contributors first
let left = share[0,$&last]
let rank = 1
while rank <= 8
  let largest = vecmax(left)
  let position = 0
  let found = -1
  foreach device $names
    if found < 0
      if left[$&position] = largest
        let found = position
        echo "noise: contributor $&rank $device $&largest uV"
      end
    end
    let position = position + 1
  end
  let left[$&found] = -1
  let rank = rank + 1
end

* the rest: the follower's extracted devices, the DAC, trim and comparator devices
let rest = sqrt(max(total^2 - listed^2, 0))
let filters = sqrt(share[10]^2 + share[11]^2)
echo "rest_noise_uv = $&rest"
echo "bias_filter_noise_uv = $&filters"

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
