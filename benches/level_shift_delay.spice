sabuf level shifter alone, one edge each way into a line switch's gates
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
Xshift in inb out outb vdd dvdd 0 level_shift

* load, a line switch's NMOS gate on out and PMOS gate on outb, its channel held at mid-range
Vlevel level 0 1.6
XNload level out level 0 sg13_hv_nmos w=16u l=0.45u ng=4
XPload level outb level vdd sg13_hv_pmos w=24u l=0.4u ng=4
Cwire_out out 0 10f
Cwire_outb outb 0 10f

.control
save v(in) v(out) v(outb)
tran 0.05n 220n

* delays, input 50% to output 50%
meas tran in_rise when v(in)=$&logic_half rise=1
meas tran in_fall when v(in)=$&logic_half fall=1
meas tran out_rise when v(out)=$&supply_half rise=1
meas tran out_fall when v(out)=$&supply_half fall=1
meas tran outb_fall when v(outb)=$&supply_half fall=1
meas tran outb_rise when v(outb)=$&supply_half rise=1

* Check every event was found before any figure is printed.
let found = 1
foreach event in_rise in_fall out_rise out_fall outb_fall outb_rise
  if $event <= 0
    echo "level_shift_delay: edge $event not found"
    let found = 0
  end
end
if found = 1
  let rise_ns = (out_rise - in_rise) * 1e9
  let fall_ns = (out_fall - in_fall) * 1e9
  let rise_b_ns = (outb_rise - in_fall) * 1e9
  let fall_b_ns = (outb_fall - in_rise) * 1e9
  let delay = max(max(rise_ns, fall_ns), max(rise_b_ns, fall_b_ns))
  echo "delay_rise_ns = $&rise_ns"
  echo "delay_fall_ns = $&fall_ns"
  echo "delay_outb_rise_ns = $&rise_b_ns"
  echo "delay_outb_fall_ns = $&fall_b_ns"
  echo "delay_ns = $&delay"
else
  echo "level_shift_delay: figures not measured"
end
.endc
.end
