sabuf trim spread, the trim DAC's output current at all 32 codes
.option method=gear reltol=1e-4 rshunt=1e15
* The 1e15 Ohm shunt gives a DC path to the nodes that only capacitors join in Magic's netlist,
* the bodies of the drawn resistor's segments among them. With the resistor drawn in 10 segments every
* code also solved without it at every corner, to the same figures within 0.001 nA; it is now 24.

* supply
Vdd vdd 0 {vdd}

* vbn fixture: the bias block's sink diode geometry at its 5 uA
Ibias vdd vbn 5u
Xvbn_diode vbn vbn 0 0 sg13_hv_nmos w=12u l=12u ng=2

* iout held at node b's voltage in the channel at mid-scale
* v(b) read 1.59978 V with vin at 1.6 V and trim code 16: the tracking bench of the follower core
* (signoff/core.toml) at tt, extracted follower, `signoff sim signoff/core.toml tracking --corner tt
* --out build/work/trim/tracking` with v(b) printed at the 1.6 V point of its sweep.
Viout iout 0 1.59978

* trim DAC, half unit off
Xtrim sink4 sink3 sink2 sink1 sink0 half iout vbn vdd 0 trim_dac

* group controls, group j sinks while sinkj is high
Vsink4 sink4 0 0
Vsink3 sink3 0 0
Vsink2 sink2 0 0
Vsink1 sink1 0 0
Vsink0 sink0 0 0
Vhalf half 0 0

.control
op
let high = v(vdd)
set high = "$&high"

* current sunk from iout at every code
set currents = ( )
set count = 0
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
  set before = "$curplot"
  op
  * a solved operating point opens a new plot
  strcmp same "$curplot" "$before"
  if $same = 0
    echo "trim_spread: code $code has no operating point"
  else
    let current = -i(viout)*1e9
    set currents = ( $currents $&current )
    echo "trim_spread: code $code iout $&current nA"
    let counted = $count + 1
    set count = "$&counted"
  end
  let next = $code + 1
  set code = "$&next"
end

* all 32 codes solved
if $count < 32
  echo "trim_spread: only $count of 32 codes solved"
  quit 1
end

* currents as one vector
let current = vector(32)
set code = 0
foreach value $currents
  let current[$code] = $value
  let next = $code + 1
  set code = "$&next"
end

* steps along the overall direction
let span = current[31] - current[0]
let direction = span/abs(span)
let steps = (current[1,31] - current[0,30])*direction
let smallest = vecmin(steps)
let largest = vecmax(steps)
echo "smallest_step_na = $&smallest"
echo "largest_step_na = $&largest"

* spread, largest step over smallest
* A smallest step of zero or against the direction reads as a spread of 1e6.
let floor = largest*1e-6
if smallest > floor
  let spread = largest/smallest
else
  let spread = 1e6
end
echo "spread = $&spread"
.endc
.end
