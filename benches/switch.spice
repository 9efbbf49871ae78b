sabuf line and share switches, on-resistance and off leakage
.option method=gear reltol=1e-4

* supplies
Vdd vdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}

* line switch on, 1 mV across at three levels, gates at the shifter's rails
Vlow low 0 1.3
Vlow_across low_across 0 1.301
Xlow low low_across vdd 0 vdd 0 line_switch
Vmiddle middle 0 1.6
Vmiddle_across middle_across 0 1.601
Xmiddle middle middle_across vdd 0 vdd 0 line_switch
Vhigh high 0 1.9
Vhigh_across high_across 0 1.901
Xhigh high high_across vdd 0 vdd 0 line_switch

* line switch off, the widest step across, both ways
Vfo_up fo_up 0 1.9
Vline_down line_down 0 1.3
Xoff_down fo_up line_down 0 vdd vdd 0 line_switch
Vfo_down fo_down 0 1.3
Vline_up line_up 0 1.9
Xoff_up fo_down line_up 0 vdd vdd 0 line_switch

* share switch on, driven through its own shifter from dvdd levels
Vshare_low share_low 0 1.3
Vshare_low_across share_low_across 0 1.301
Xshare_low share_low share_low_across dvdd 0 vdd dvdd 0 share_switch
Vshare_middle share_middle 0 1.6
Vshare_middle_across share_middle_across 0 1.601
Xshare_middle share_middle share_middle_across dvdd 0 vdd dvdd 0 share_switch
Vshare_high share_high 0 1.9
Vshare_high_across share_high_across 0 1.901
Xshare_high share_high share_high_across dvdd 0 vdd dvdd 0 share_switch

* share switch off, the widest step across, both ways
Vout_up out_up 0 1.9
Vbus_down bus_down 0 1.3
Xshare_off_down out_up bus_down 0 dvdd vdd dvdd 0 share_switch
Vout_down out_down 0 1.3
Vbus_up bus_up 0 1.9
Xshare_off_up out_down bus_up 0 dvdd vdd dvdd 0 share_switch

.control
op

* line switch
let ron_low = -1e-3 / i(Vlow_across)
let ron_middle = -1e-3 / i(Vmiddle_across)
let ron_high = -1e-3 / i(Vhigh_across)
let ron_max = max(max(ron_low, ron_middle), ron_high)
let leak_down = abs(i(Vline_down)) * 1e12
let leak_up = abs(i(Vline_up)) * 1e12
let leak = max(leak_down, leak_up)
echo "ron_1v3_ohm = $&ron_low"
echo "ron_1v6_ohm = $&ron_middle"
echo "ron_1v9_ohm = $&ron_high"
echo "ron_max_ohm = $&ron_max"
echo "leak_pa = $&leak"

* share switch
let share_ron_low = -1e-3 / i(Vshare_low_across)
let share_ron_middle = -1e-3 / i(Vshare_middle_across)
let share_ron_high = -1e-3 / i(Vshare_high_across)
let share_ron_max = max(max(share_ron_low, share_ron_middle), share_ron_high)
let share_leak_down = abs(i(Vbus_down)) * 1e12
let share_leak_up = abs(i(Vbus_up)) * 1e12
let share_leak = max(share_leak_down, share_leak_up)
echo "share_ron_1v3_ohm = $&share_ron_low"
echo "share_ron_1v6_ohm = $&share_ron_middle"
echo "share_ron_1v9_ohm = $&share_ron_high"
echo "share_ron_max_ohm = $&share_ron_max"
echo "share_leak_down_pa = $&share_leak_down"
echo "share_leak_up_pa = $&share_leak_up"
echo "share_leak_pa = $&share_leak"
.endc
.end
