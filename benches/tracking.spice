sabuf tracking, follower output against vin over the 32 code levels at a fixed trim code
.option method=gear reltol=1e-4

* supply and bias
Vdd vdd 0 {vdd}
Xbias vbp vbn vdd 0 bias

* follower, its trim at code 16 and no load at DC
Vin vin 0 1.6
Xfollower vin fo b vbp vbn vdd 0 follower
Xtrim sink4 sink3 sink2 sink1 sink0 half b vbn vdd 0 trim_dac

* trim code 16, group j sinks while sinkj is high
Vsink4 sink4 0 0
Vsink3 sink3 0 {vdd}
Vsink2 sink2 0 {vdd}
Vsink1 sink1 0 {vdd}
Vsink0 sink0 0 {vdd}
Vhalf half 0 0

.include circuits/bias.spice
.include circuits/trim_dac.spice

.control
* code levels VL + k (VH - VL) / 32, VL 1.3 V and VH 1.9 V
dc vin 1.3 1.88125 0.01875
let error = (v(fo) - v(vin))*1000
let levels = length(error)
echo "tracking: $&levels levels"
if levels <> 32
  echo "tracking: expected 32 levels"
  quit 1
end

* error about the mid level
let middle = error[16]
echo "tracking: error at 1.6 V $&middle mV"
let spread = abs(error - middle)
let worst = vecmax(spread)
echo "error_mid_mv = $&middle"
echo "tracking_mv = $&worst"
.endc
.end
