sabuf line switch alone, on-resistance at three levels
.option method=gear reltol=1e-4

* supplies
Vdd vdd 0 {vdd}

* switch on, 1 mV across at three levels, gates at the rails
Vlow low 0 1.3
Vlow_across low_across 0 1.301
Xlow low low_across vdd 0 vdd 0 line_switch
Vmiddle middle 0 1.6
Vmiddle_across middle_across 0 1.601
Xmiddle middle middle_across vdd 0 vdd 0 line_switch
Vhigh high 0 1.9
Vhigh_across high_across 0 1.901
Xhigh high high_across vdd 0 vdd 0 line_switch

.control
op
let ron_low = -1e-3 / i(Vlow_across)
let ron_middle = -1e-3 / i(Vmiddle_across)
let ron_high = -1e-3 / i(Vhigh_across)
let ron_max = max(max(ron_low, ron_middle), ron_high)
echo "ron_1v3_ohm = $&ron_low"
echo "ron_1v6_ohm = $&ron_middle"
echo "ron_1v9_ohm = $&ron_high"
echo "ron_max_ohm = $&ron_max"
.endc
.end
