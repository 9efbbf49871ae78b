sabuf trim, follower offset at mid-scale for all 32 trim codes
.option method=gear reltol=1e-4

* supply and bias
Vdd vdd 0 {vdd}
Xbias vbp vbn vdd 0 bias

* DAC level held at mid-scale
Vin vin_source 0 1.6
Rin vin_source vin 1k

* follower with its trim, line switch and panel line
Xfollower vin fo b vbp vbn vdd 0 follower
Xtrim sink4 sink3 sink2 sink1 sink0 half b vbn vdd 0 trim_dac
Xswitch fo out drive 0 vdd 0 line_switch
Vdrive drive 0 {vdd}
Rline out far 3k
Cline far 0 10p

* trim controls, group j sinks while sinkj is high
Vsink4 sink4_source 0 0
Vsink3 sink3_source 0 0
Vsink2 sink2_source 0 0
Vsink1 sink1_source 0 0
Vsink0 sink0_source 0 0
Vhalf half_source 0 0
Rsink4 sink4_source sink4 1k
Rsink3 sink3_source sink3 1k
Rsink2 sink2_source sink2 1k
Rsink1 sink1_source sink1 1k
Rsink0 sink0_source sink0 1k
Rhalf half_source half 1k

.control
op
let high = v(vdd)
set high = "$&high"

* offset at every code
set offsets = ( )
set code = 0
while $code < 32
  let bit4 = floor($code/16)
  let bit3 = floor($code/8) - 2*floor($code/16)
  let bit2 = floor($code/4) - 2*floor($code/8)
  let bit1 = floor($code/2) - 2*floor($code/4)
  let bit0 = $code - 2*floor($code/2)
  let level4 = (1 - bit4)*$high
  let level3 = (1 - bit3)*$high
  let level2 = (1 - bit2)*$high
  let level1 = (1 - bit1)*$high
  let level0 = (1 - bit0)*$high
  alter vsink4 dc = $&level4
  alter vsink3 dc = $&level3
  alter vsink2 dc = $&level2
  alter vsink1 dc = $&level1
  alter vsink0 dc = $&level0
  op
  let offset = (v(far) - v(vin))*1000
  set offsets = ( $offsets $&offset )
  echo "trim: code $code offset $&offset mV"
  let next = $code + 1
  set code = "$&next"
end

* offsets as one vector
let offset = vector(32)
set code = 0
foreach value $offsets
  let offset[$code] = $value
  let next = $code + 1
  set code = "$&next"
end

* steps along the overall direction
let span = offset[31] - offset[0]
let direction = span/abs(span)
let rise = span/31
echo "rise_per_code_mv = $&rise"
let steps = (offset[1,31] - offset[0,30])*direction
foreach index 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
  let step = steps[$index]
  echo "step_mv = $&step"
end

* reach about the mid code
let down = offset[16] - vecmin(offset)
let up = vecmax(offset) - offset[16]
echo "reach_down_mv = $&down"
echo "reach_up_mv = $&up"
.endc
.end
