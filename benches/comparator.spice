Comparator offset, kickback and idle current

* Trapezoidal integration avoids a timestep failure at the clock edges that gear meets, and KLU halves the run time.
.option method=trap reltol=1e-4 abstol=1e-13 klu

* Supplies, the comparator on its own meter
Vsupply vdd 0 {vdd}
Vlogic dvdd 0 {dvdd}
Vmeter vdd vddcomparator 0

* Bias line through the bias block's filter
Ibias vdd vbias 10u
XNbias vbias vbias 0 0 sg13_hv_nmos w=24u l=12u
XRfilter vbias vbn 0 rppd w=0.5u l=200u b=0
XCfilter vbn 0 cap_cmim w=20u l=20u

* Clock at 2 MHz and enable at 1 us, level-shifter output impedance and 2 ns edges
Vclock clocksource 0 pulse(0 {vdd} 250n 2n 2n 248n 500n)
Rclock clocksource clk 1k
Venable enablesource 0 pwl(0 0 1u 0 1.002u {vdd})
Renable enablesource en 1k

* Hold node, loaded from 1.6 V until 2.1 us
Vhold hold 0 pwl(0 {vdd} 2.1u {vdd} 2.102u 0)
Vholdb holdb 0 pwl(0 0 2.1u 0 2.102u {vdd})
Vreference reference 0 1.6
XNload reference hold inn 0 sg13_hv_nmos w=1u l=0.45u
XPload reference holdb inn vdd sg13_hv_pmos w=1u l=0.4u
XChold inn 0 cap_cmim w=36.5u l=36.5u

* Ramp on inp, -3 mV to +3 mV around the reference from 4.9 us to 34.9 us, 0.1 mV a cycle
Vramp ramp 0 pwl(0 1.597 4.9u 1.597 34.9u 1.603)
Rsource ramp inp 2k

* Comparator and its load
Xcomparator inp inn clk en out vbn vddcomparator dvdd 0 comparator
Xload loaded out dvdd 0 sg13g2_buf_1

.control
save inp inn out clk vdd dvdd i(Vmeter)
echo "comparator: transient, 35 us"
tran 50n 35u
let half = v(dvdd)[1] / 2
let clockhalf = v(vdd)[1] / 2

* Idle current with en low
meas tran supply_off avg i(Vmeter) from=0.4u to=1u

* Kickback over five decisions with the ramp still flat
meas tran hold_before find v(inn) at=2.24u
meas tran hold_after find v(inn) at=4.74u
meas tran low_before find v(out) at=4.9u

* First decision that flips, and the input at its clock edge
meas tran flip when v(out)=half rise=1 td=4.9u
meas tran inp_start find v(inp) at=4.9u
meas tran inp_end find v(inp) at=34.9u
meas tran inn_start find v(inn) at=4.9u
meas tran inn_end find v(inn) at=34.9u

* Check every event was found
if ( flip > 4.9u & low_before < half )
  let edge = 250n + 500n * floor((flip - 250n) / 500n)
  meas tran inp_edge find v(inp) at=$&edge
  meas tran inn_edge find v(inn) at=$&edge
  meas tran edge_crossing when v(clk)=clockhalf rise=1 td=$&edge
  let offset = (inp_edge - inn_edge) * 1e3
  let decision = (flip - edge_crossing) * 1e9
  let kickback = (hold_after - hold_before) * 1e3 / 5
  let kickback_five = (hold_after - hold_before) * 1e3
  let tracking = (inn_end - inn_start) / (inp_end - inp_start)
  let idle = supply_off * 1e9
  echo "offset_mv = $&offset"
  echo "kickback_mv = $&kickback"
  echo "kickback_five_mv = $&kickback_five"
  echo "supply_off_na = $&idle"
  echo "decision_ns = $&decision"
  echo "inn_tracking = $&tracking"
else
  echo "comparator: no flip inside the ramp, or out was high before it"
end
.endc
.end
