Comparator decisions at 2 mV

* Six decisions, fo - vin of +2 and -2 mV at vin = 1.6, 1.3 and 1.9 V, on the comparator alone.
* The comparator_offset row allows 1 mV of offset sigma; a decision wrong at 2 mV with no mismatch
* means an asymmetry of the drawn comparator worth twice that.
* Simulator settings as in the offset bench, whose runs needed the 2 ns step limit (doc/notes/comparator.md).
.option method=gear reltol=1e-4 abstol=1e-10 rshunt=1e12

* Supplies
Vsupply vdd 0 {vdd}
Vlogic dvdd 0 {dvdd}

* vbn from one bias diode
* The bias block's sink diode geometry at its 5 uA; the comparator's sink is two of it, 10 uA.
Ibias vdd vbn dc 5u
XNdiode vbn vbn 0 0 sg13_hv_nmos w=12u l=12u ng=2

* Enable at 0.5 us, level-shifter output impedance and 2 ns edges
Venable enablesource 0 pwl(0 0 0.5u 0 0.502u {vdd})
Renable enablesource en 1k

* Clock, one cycle high in three as the calibration steps give it
* The first decision comes 4 us after enable, as the controller's bias wait makes it.
Vclock clocksource 0 pulse(0 {vdd} 4.5u 2n 2n 498n 1.5u)
Rclock clocksource clk 1k

* Inputs
* vin steps 1.6, 1.3 and 1.9 V, two decisions each; fo is vin + 2 mV, then vin - 2 mV. Each
* step lands 0.1 us after the clock falls, 0.9 us before the next rising edge.
Vin vin 0 pwl(0 1.6 6.6u 1.6 6.61u 1.3 9.6u 1.3 9.61u 1.9)
Vdifference fo vin pwl(0 2m 5.1u 2m 5.11u -2m 6.6u -2m 6.61u 2m 8.1u 2m 8.11u -2m 9.6u -2m 9.61u 2m 11.1u 2m 11.11u -2m)

* Comparator, out loaded by the controller's input
Xcomparator fo vin clk en out vbn vdd dvdd 0 comparator
Cload out 0 5f

.control
save fo vin out clk en vdd dvdd
echo "comparator_decision: transient, 12.8 us"
tran 50n 12.8u 0 2n
let half = v(dvdd)[0] / 2
let clockhalf = v(vdd)[0] / 2

* Expected out after each edge: high for +2 mV, low for -2 mV
let expected = vector(6)
let expected[0] = 1
let expected[1] = 0
let expected[2] = 1
let expected[3] = 0
let expected[4] = 1
let expected[5] = 0
let vin_level = vector(6)
let vin_level[0] = 1.6
let vin_level[1] = 1.6
let vin_level[2] = 1.3
let vin_level[3] = 1.3
let vin_level[4] = 1.9
let vin_level[5] = 1.9

let wrong = 0
let missing = 0
let index = 0
while index lt 6
  let rise = index + 1
  * Sentinel, since a failed meas keeps its old value
  let edge = 0
  let level = -1
  meas tran edge when v(clk)=clockhalf rise=$&rise
  if edge lt 4u
    echo "comparator_decision: clock edge $&rise not found"
  else
    let sample = edge + 400n
    meas tran level find v(out) at=$&sample
  end
  if edge lt 4u | level lt -0.5
    echo "comparator_decision: out not read after clock edge $&rise"
    let missing = missing + 1
  else
    let high = level gt half
    let input_mv = 2
    if expected[index] eq 0
      let input_mv = -2
    end
    let right = high eq expected[index]
    let vin_now = vin_level[index]
    if right
      set verdict = "right"
    else
      set verdict = "wrong"
      let wrong = wrong + 1
    end
    if high
      set state = "high"
    else
      set state = "low"
    end
    echo "comparator_decision: vin $&vin_now V, fo - vin $&input_mv mV, out $state, $verdict"
  end
  let index = index + 1
end

if missing gt 0
  echo "comparator_decision: $&missing decisions not read"
  quit 1
end
echo "wrong = $&wrong"
.endc
.end
