sabuf line switch, on-resistance and off leakage
.option method=gear reltol=1e-4

* supply
Vdd vdd 0 {vdd}

* on, 1 mV across at three levels, gates at the shifter's rails
Vlow low 0 1.3
Vlow_across low_across 0 1.301
Xlow low low_across vdd 0 vdd 0 line_switch
Vmiddle middle 0 1.6
Vmiddle_across middle_across 0 1.601
Xmiddle middle middle_across vdd 0 vdd 0 line_switch
Vhigh high 0 1.9
Vhigh_across high_across 0 1.901
Xhigh high high_across vdd 0 vdd 0 line_switch

* off, the widest step across, both ways
Vfo_up fo_up 0 1.9
Vline_down line_down 0 1.3
Xoff_down fo_up line_down 0 vdd vdd 0 line_switch
Vfo_down fo_down 0 1.3
Vline_up line_up 0 1.9
Xoff_up fo_down line_up 0 vdd vdd 0 line_switch

.control
op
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
.endc
.end
