sabuf level shifters, one edge each way into a line switch
.option method=gear reltol=1e-4

* supplies
Vdd vdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
.csparam logic_half={dvdd/2}
.csparam supply_half={vdd/2}
.csparam supply_low={vdd*0.1}
.csparam supply_high={vdd*0.9}

* complementary drive from kit cells, 2 ns edges
Vstimulus stimulus 0 pulse(0 {dvdd} 100n 2n 2n 498n 1000n)
Xbuffer in stimulus dvdd 0 sg13g2_buf_1
Xinverter inb stimulus dvdd 0 sg13g2_inv_1
Cwire_in in 0 10f
Cwire_inb inb 0 10f

* shifters under test, each on its own meter
Vshift_meter vdd vdd_shift 0
Xshift in inb out outb vdd_shift dvdd 0 level_shift
Cwire_out out 0 10f
Cwire_outb outb 0 10f
Vsingle_meter vdd vdd_single 0
Xsingle in inb single single_mid vdd_single dvdd 0 level_shift_single
Cwire_single single 0 10f

* load, the line switch with its terminals near mid-range
* 1.5 kOhm is the follower's output resistance (1/gm of M3 at 50 uA and gm/Id of 13).
Vlevel level 0 1.6
Rfollower level fo 1.5k
Xswitch fo line out outb vdd 0 line_switch
Rline line far 3k
Cline far 0 10p

* load of the one-output shifter, a line switch with both gates on it
* That is heavier than any block that a one-output shifter drives (trim switches, comparator clock and enable).
Xswitch_single fo_single line_single single single vdd 0 line_switch
Rfollower_single level fo_single 1.5k
Rline_single line_single far_single 3k
Cline_single far_single 0 10p

.control
save v(in) v(inb) v(out) v(outb) v(single) vshift_meter#branch vsingle_meter#branch
tran 0.1n 1.1u

* delays, input 50% to output 50%
meas tran in_rise when v(in)=$&logic_half rise=1
meas tran out_rise when v(out)=$&supply_half rise=1
meas tran outb_fall when v(outb)=$&supply_half fall=1
meas tran in_fall when v(in)=$&logic_half fall=1
meas tran single_rise when v(single)=$&supply_half rise=1
meas tran single_fall when v(single)=$&supply_half fall=1
meas tran out_fall when v(out)=$&supply_half fall=1
meas tran outb_rise when v(outb)=$&supply_half rise=1

* output edges, 10% to 90%
meas tran edge_rise trig v(out) val=$&supply_low rise=1 targ v(out) val=$&supply_high rise=1
meas tran edge_fall trig v(out) val=$&supply_high fall=1 targ v(out) val=$&supply_low fall=1

* levels and idle current, out high then out low
meas tran high_out find v(out) at=550n
meas tran low_outb find v(outb) at=550n
meas tran low_out find v(out) at=1050n
meas tran high_outb find v(outb) at=1050n
meas tran high_single find v(single) at=550n
meas tran low_single find v(single) at=1050n
meas tran idle_high avg vshift_meter#branch from=500n to=590n
meas tran idle_low avg vshift_meter#branch from=1000n to=1090n
meas tran idle_single_high avg vsingle_meter#branch from=500n to=590n
meas tran idle_single_low avg vsingle_meter#branch from=1000n to=1090n

* Check every event was found before any figure is printed.
let found = 1
foreach event in_rise out_rise outb_fall in_fall out_fall outb_rise edge_rise edge_fall single_rise single_fall
  if $event <= 0
    echo "level_shift: edge $event not found"
    let found = 0
  end
end
if found = 1
  let rise_ns = (out_rise - in_rise) * 1e9
  let fall_ns = (out_fall - in_fall) * 1e9
  let rise_b_ns = (outb_rise - in_fall) * 1e9
  let fall_b_ns = (outb_fall - in_rise) * 1e9
  let rise_single_ns = (single_rise - in_rise) * 1e9
  let fall_single_ns = (single_fall - in_fall) * 1e9
  let delay = max(max(max(rise_ns, fall_ns), max(rise_b_ns, fall_b_ns)), max(rise_single_ns, fall_single_ns))
  let edge = max(edge_rise, edge_fall) * 1e9
  let swing = min(min(high_out - low_out, high_outb - low_outb), high_single - low_single)
  let idle = max(max(abs(idle_high), abs(idle_low)), max(abs(idle_single_high), abs(idle_single_low))) * 1e9
  let idle_single_na = max(abs(idle_single_high), abs(idle_single_low)) * 1e9
  let idle_high_na = abs(idle_high) * 1e9
  let idle_low_na = abs(idle_low) * 1e9
  echo "delay_ns = $&delay"
  echo "delay_rise_ns = $&rise_ns"
  echo "delay_fall_ns = $&fall_ns"
  echo "delay_outb_rise_ns = $&rise_b_ns"
  echo "delay_outb_fall_ns = $&fall_b_ns"
  echo "delay_single_rise_ns = $&rise_single_ns"
  echo "delay_single_fall_ns = $&fall_single_ns"
  echo "edge_ns = $&edge"
  echo "swing_v = $&swing"
  echo "idle_na = $&idle"
  echo "idle_high_na = $&idle_high_na"
  echo "idle_low_na = $&idle_low_na"
  echo "idle_single_na = $&idle_single_na"
else
  echo "level_shift: figures not measured"
end
.endc
.end
