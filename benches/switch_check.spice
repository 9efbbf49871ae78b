Level shifter and line switch check

.option method=gear reltol=1e-4

* Supplies
Vsupply vdd 0 {vdd}
Vlogic dvdd 0 {dvdd}

* Drive through a kit buffer, 2 ns edges
Vstimulus stimulus 0 pulse(0 {dvdd} 100n 2n 2n 798n 2000n)
Xdriver in stimulus dvdd 0 sg13g2_buf_1
Xshift in drive driveb vdd dvdd 0 level_shift

* Switch between a follower model and the panel line
Vfollower source 0 1.6
Rfollower source fo 1.5k
Xswitch fo near drive driveb vdd 0 line_switch
Rline near far 3k
Cline far 0 10p

* On-resistance at three levels, 1 mV across
Vlow low 0 1.3
Vlowx lowx 0 1.301
Xlow low lowx vdd 0 vdd 0 line_switch
Vmiddle middle 0 1.6
Vmiddlex middlex 0 1.601
Xmiddle middle middlex vdd 0 vdd 0 line_switch
Vhigh high 0 1.9
Vhighx highx 0 1.901
Xhigh high highx vdd 0 vdd 0 line_switch

.control
op
let ron_low = -1e-3 / i(Vlowx)
let ron_middle = -1e-3 / i(Vmiddlex)
let ron_high = -1e-3 / i(Vhighx)
echo "ron_1v3_ohm = $&ron_low"
echo "ron_1v6_ohm = $&ron_middle"
echo "ron_1v9_ohm = $&ron_high"

save in drive driveb far vdd dvdd
tran 0.1n 1200n
let half = v(dvdd)[1] / 2
let vhalf = v(vdd)[1] / 2
meas tran rise_in when v(in)=half rise=1
meas tran rise_out when v(drive)=vhalf rise=1
meas tran fall_outb when v(driveb)=vhalf fall=1
meas tran fall_in when v(in)=half fall=1
meas tran fall_out when v(drive)=vhalf fall=1
meas tran rise_outb when v(driveb)=vhalf rise=1
meas tran held_before find v(far) at=895n
meas tran held_after find v(far) at=1190n

* Check every event was found, overlap is the time both outputs stay high
if ( rise_in > 0 & rise_out > 0 & fall_outb > 0 & fall_in > 0 & fall_out > 0 & rise_outb > 0 )
  let delay_rise = (rise_out - rise_in) * 1e9
  let delay_fall = (fall_out - fall_in) * 1e9
  let delay_outb_fall = (fall_outb - rise_in) * 1e9
  let delay_outb_rise = (rise_outb - fall_in) * 1e9
  let overlap_up = (fall_outb - rise_out) * 1e9
  let overlap_down = (fall_out - rise_outb) * 1e9
  let overlap = max(overlap_up, overlap_down)
  let delay = max(max(delay_rise, delay_fall), max(delay_outb_fall, delay_outb_rise))
  let injection = (held_after - held_before) * 1e3
  echo "shift_delay_ns = $&delay"
  echo "shift_delay_rise_ns = $&delay_rise"
  echo "shift_delay_fall_ns = $&delay_fall"
  echo "shift_overlap_ns = $&overlap"
  echo "switch_injection_mv = $&injection"
else
  echo "switch_check: a level shifter edge was not found"
end
.endc
.end
