Comparator offset, kickback and idle current

* Runs stopped with 'timestep too small' 0.6 ns into a rising clock edge, one in six with trapezoidal
* integration and a few in 90 with gear, whatever the current tolerance or node shunts. A 2 ns step limit
* (the tran line) lets every one finish (doc/notes/comparator.md). The 1 TOhm shunts draw under 2 pA
* from the hold node, 10 uV over the run.
.option method=gear reltol=1e-4 abstol=1e-10 rshunt=1e12

* Supplies, the comparator on its own meter
Vsupply vdd 0 {vdd}
Vlogic dvdd 0 {dvdd}
Vmeter vdd vddcomparator 0

* Bias block, loaded by the comparator alone
Xbias vbp vbn vdd 0 bias

* Clock at 2 MHz, enable from 0.35 us to 9.3 us, level-shifter output impedance and 2 ns edges
Vclock clocksource 0 pulse(0 {vdd} 250n 2n 2n 248n 500n)
Rclock clocksource clk 1k
Venable enablesource 0 pwl(0 0 0.35u 0 0.352u {vdd} 9.3u {vdd} 9.302u 0)
Renable enablesource en 1k

* Hold node, loaded from 1.6 V until 1.85 us
* The load ends 1.5 us after enable, once vbn and the preamplifier outputs have settled; the controller waits 4 us.
* The ac value of the reference only serves the load measurement at the operating point, en low.
Vhold hold 0 pwl(0 {vdd} 1.85u {vdd} 1.852u 0)
Vholdb holdb 0 pwl(0 0 1.85u 0 1.852u {vdd})
Vreference reference 0 dc 1.6 ac 1
XNload reference hold vin 0 sg13_hv_nmos w=1u l=0.45u
XPload reference holdb vin vdd sg13_hv_pmos w=1u l=0.4u
XChold vin 0 cap_cmim w=50u l=50u

* Ramp on fo, -2.6 mV to +2.9 mV around the reference from 3.65 us to 9.15 us, 0.5 mV a cycle
* The hold switch leaves vin 0.2 to 0.3 mV under the reference, so fo - vin runs from about -2.3 to
* +3.2 mV; the drawn comparator's offsets lie near +0.45 mV with a sigma near 0.55 mV, about 5 sigma
* inside either end. The 0.5 mV step adds 0.14 mV of quantisation sigma, 3% of the offset sigma in
* quadrature.
* 2 kOhm stands for the follower's output resistance.
Vramp ramp 0 pwl(0 1.5974 3.65u 1.5974 9.15u 1.6029)
Rsource ramp fo 2k

* Comparator and its load
Vprobe vin vinport 0
Xcomparator fo vinport clk en out vbn vddcomparator dvdd 0 comparator
Xload loaded out dvdd 0 sg13g2_buf_1

.control
save fo vin out clk vdd dvdd vbn i(Vmeter) i(Vprobe)
save xcomparator.outp xcomparator.outn xcomparator.tail xcomparator.pbias xcomparator.gatep xcomparator.gaten
save xcomparator.latchtail xcomparator.sidep xcomparator.decidep xcomparator.result

* Load and leakage on vin, en low
echo "comparator: operating point and load on vin, en low"
op
let leakage = i(Vprobe) * 1e12
set leakage = "$&leakage"
ac lin 1 1meg 1meg
let load = imag(i(Vprobe)) / (2 * pi * 1e6 * real(v(vin))) * 1e15
set load = "$&load"

echo "comparator: transient, 10.25 us"
tran 50n 10.25u 0 2n
let half = v(dvdd)[0] / 2
let clockhalf = v(vdd)[0] / 2

* Sentinels, since a failed meas keeps its old value
let flip = 0
let edge_crossing = 0
let low_before = 1e3
let high_after = -1e3
let low_after_flip = -1e3

* Kickback over three decisions with the ramp still flat
meas tran hold_before find v(vin) at=1.99u
meas tran hold_after find v(vin) at=3.49u

* Output low before the ramp, high at its end
meas tran low_before find v(out) at=3.65u
meas tran high_after find v(out) at=9.15u

* First decision that flips, and the inputs at its clock edge
meas tran flip when v(out)=half rise=1 td=3.65u
let settled = flip + 20n
meas tran low_after_flip min v(out) from=$&settled to=9.15u
let edge = 250n + 500n * floor((flip - 250n) / 500n)
meas tran fo_edge find v(fo) at=$&edge
meas tran vin_edge find v(vin) at=$&edge
meas tran edge_crossing when v(clk)=clockhalf rise=1 td=$&edge

* Idle current over a whole clock cycle, 0.45 us after en falls
meas tran supply_off avg i(Vmeter) from=9.75u to=10.25u

* Parking with en low, worst distance from a rail
let top = v(vdd)[length(v(vdd)) - 1]
let parked = 0
foreach node xcomparator.outp xcomparator.outn xcomparator.tail xcomparator.pbias xcomparator.gatep xcomparator.gaten xcomparator.latchtail xcomparator.sidep xcomparator.decidep xcomparator.result
  let level = v($node)[length(v($node)) - 1]
  let distance = level
  if ( top - level < distance )
    let distance = top - level
  end
  if ( distance > parked )
    let parked = distance
  end
end

* Check every event was found
if ( flip > 3.65u & flip < 9.15u & low_before < half & high_after > half & low_after_flip > half & edge_crossing > edge & edge_crossing < flip )
  let offset = (fo_edge - vin_edge) * 1e3
  let decision = (flip - edge_crossing) * 1e9
  let kickback = abs(hold_after - hold_before) * 1e3 / 3
  let idle = supply_off * 1e9
  let parked_mv = parked * 1e3
  echo "offset_mv = $&offset"
  echo "kickback_mv = $&kickback"
  echo "supply_off_na = $&idle"
  echo "decision_ns = $&decision"
  echo "vin_load_ff = $load"
  echo "vin_leakage_pa = $leakage"
  echo "parked_mv = $&parked_mv"
else
  echo "comparator: no clean crossing inside the ramp, or out was not low before it and high after it"
end
.endc
.end
