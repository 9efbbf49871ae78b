Bias degeneration voltage over kT/q
.option method=gear reltol=1e-4

* Supply ramp from zero
Vsupply supply 0 pwl(0 0 1u {vdd})
Rsupply supply rail 1
Xbias vbp vbn rail 0 bias

* Wire estimate on the bias lines
Cwire_n vbn 0 100f
Cwire_p vbp rail 100f

* Junction temperature in degrees C
Btemperature celsius 0 v=temper

.tran 5n 12u 0 20n
.save v(xbias.degeneration) v(celsius) v(vbn) v(vbp)

.control
echo "bias_degeneration: transient"
run
let last = length(time) - 1
let kelvin = v(celsius)[last] + 273.15
let thermal = 1.380649e-23 * kelvin / 1.602176634e-19
let degeneration = v(xbias.degeneration)[last]
let ratio = degeneration / thermal
let degeneration_mv = degeneration * 1e3
let thermal_mv = thermal * 1e3
echo "bias_degeneration: $&degeneration_mv mV over kT/q of $&thermal_mv mV"
echo "degeneration_mv = $&degeneration_mv"
echo "degeneration_ratio = $&ratio"
.endc
.end
