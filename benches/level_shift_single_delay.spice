sabuf one-output level shifter alone, one edge each way into a line switch's gates
.option method=gear reltol=1e-4

* supplies
Vdd vdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
.csparam logic_half={dvdd/2}
.csparam supply_half={vdd/2}

* complementary drive at dvdd levels, 2 ns edges
Vin in 0 pulse(0 {dvdd} 20n 2n 2n 98n 200n)
Vinb inb 0 pulse({dvdd} 0 20n 2n 2n 98n 200n)

* shifter under test
Xsingle in inb out mid vdd dvdd 0 level_shift_single

* load, both gates of a line switch on out, its channel held at mid-range
* The one-output shifter drives no heavier block in the channel.
Vlevel level 0 1.6
XNload level out level 0 sg13_hv_nmos w=16u l=0.45u ng=4
XPload level out level vdd sg13_hv_pmos w=24u l=0.4u ng=4
Cwire out 0 10f

.control
save v(in) v(out)
tran 0.05n 220n

* delays, input 50% to output 50%
meas tran in_rise when v(in)=$&logic_half rise=1
meas tran out_rise when v(out)=$&supply_half rise=1
meas tran in_fall when v(in)=$&logic_half fall=1
meas tran out_fall when v(out)=$&supply_half fall=1

* Check every event was found before any figure is printed.
let found = 1
foreach event in_rise out_rise in_fall out_fall
  if $event <= 0
    echo "level_shift_single_delay: edge $event not found"
    let found = 0
  end
end
if found = 1
  let rise_ns = (out_rise - in_rise) * 1e9
  let fall_ns = (out_fall - in_fall) * 1e9
  let delay = max(rise_ns, fall_ns)
  echo "delay_rise_ns = $&rise_ns"
  echo "delay_fall_ns = $&fall_ns"
  echo "delay_ns = $&delay"
else
  echo "level_shift_single_delay: figures not measured"
end
.endc
.end
