Comparator offset, kickback and idle current

.option method=gear reltol=1e-4

* Supplies, the comparator on its own meter
Vsupply vdd 0 {vdd}
Vlogic dvdd 0 {dvdd}
Vmeter vdd vddcomparator 0

* Bias line as the bias block delivers it
Ibias vdd vbias 10u
XNbias vbias vbias 0 0 sg13_hv_nmos w=24u l=12u
XRfilter vbias vbn 0 rppd w=0.5u l=200u b=0
XCfilter vbn 0 cap_cmim w=20u l=20u

* Clock at 2 MHz and enable at 2 us, through kit buffers and level shifters
Vclock clocklogic 0 pulse(0 {dvdd} 250n 2n 2n 248n 500n)
Xclockbuffer clockbuffered clocklogic dvdd 0 sg13g2_buf_1
Xclockshift clockbuffered clk clkb vdd dvdd 0 level_shift
Venable enablelogic 0 pwl(0 0 2u 0 2.002u {dvdd})
Xenablebuffer enablebuffered enablelogic dvdd 0 sg13g2_buf_1
Xenableshift enablebuffered en enb vdd dvdd 0 level_shift

* Hold node, loaded from 1.6 V until 3.6 us
Vhold holdlogic 0 pwl(0 {dvdd} 3.6u {dvdd} 3.602u 0)
Xholdbuffer holdbuffered holdlogic dvdd 0 sg13g2_buf_1
Xholdshift holdbuffered hold holdb vdd dvdd 0 level_shift
Vreference reference 0 1.6
XNload reference hold inn 0 sg13_hv_nmos w=1u l=0.45u
XPload reference holdb inn vdd sg13_hv_pmos w=1u l=0.4u
XChold inn 0 cap_cmim w=36.5u l=36.5u

* Ramp on inp, -5 mV to +5 mV around the reference from 7 us to 57 us, 0.1 mV a cycle
Vramp ramp 0 pwl(0 1.595 7u 1.595 57u 1.605)
Rsource ramp inp 2k

* Comparator and its load
Xcomparator inp inn clk en out vbn vddcomparator dvdd 0 comparator
Xload loaded out dvdd 0 sg13g2_buf_1

.control
save inp inn out clk vdd dvdd i(Vmeter)
tran 10n 57.5u
let half = v(dvdd)[1] / 2

* Idle current with en low
meas tran supply_off avg i(Vmeter) from=1u to=2u

* Kickback over five decisions with the ramp still flat
meas tran hold_before find v(inn) at=4.24u
meas tran hold_after find v(inn) at=6.74u
meas tran low_before find v(out) at=6.9u

* First decision that flips, and the input at its clock edge
meas tran flip when v(out)=half rise=1 td=7u
meas tran inp_start find v(inp) at=7u
meas tran inp_end find v(inp) at=57u
meas tran inn_start find v(inn) at=7u
meas tran inn_end find v(inn) at=57u

* Check every event was found
if ( flip > 7u & low_before < half )
  let edge = 250n + 500n * floor((flip - 250n) / 500n)
  meas tran inp_edge find v(inp) at=$&edge
  meas tran inn_edge find v(inn) at=$&edge
  meas tran edge_crossing when v(clk)=1.65 rise=1 td=$&edge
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
