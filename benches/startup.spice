Bias start-up after a supply ramp
.option method=gear reltol=1e-4

* Supply ramp from zero
Vsupply supply 0 pwl(0 0 {tramp} {vdd})
Rsupply supply rail 1
Vbias_meter rail bias_supply 0
Xbias vbp vbn bias_supply 0 bias

* Load drain levels, ramped with the supply
Vnode_a node_a 0 pwl(0 0 {tramp} {vdd-0.42})
Vnode_fo node_fo 0 pwl(0 0 {tramp} 1.6)
Vnode_b node_b 0 pwl(0 0 {tramp} 1.6)
Vnode_c node_c 0 pwl(0 0 {tramp} 0.6)
Vnode_tail node_tail 0 pwl(0 0 {tramp} 0.6)
Vcontrol control 0 pwl(0 0 {tramp} {vdd})
Rcontrol control trim_high 1k

* Wire estimate on the bias lines
Cwire_n vbn 0 100f
Cwire_p vbp rail 100f

* Loads on vbn, Nc as drawn in circuits/follower.spice, the tail as in circuits/comparator.spice
Vnc_meter node_c nc_drain 0
Xnc nc_drain vbn 0 0 sg13_hv_nmos w=30u l=12u ng=5
Vtrim_meter node_b trim_out 0
Xtrim trim_high trim_high trim_high trim_high trim_high trim_high trim_out vbn rail 0 trim_dac
Vtail_meter node_tail tail_drain 0
Xtail tail_drain vbn 0 0 sg13_hv_nmos w=12u l=6u ng=2

* Loads on vbp, Pa and Po as drawn in circuits/follower.spice
Vpa_meter pa_drain node_a 0
Xpa pa_drain vbp rail rail sg13_hv_pmos w=60u l=4u ng=10
Vpo_meter po_drain node_fo 0
Xpo po_drain vbp rail rail sg13_hv_pmos w=30u l=4u ng=5

* Ramp end as a node for the control section
Vmark ramp_end 0 {tramp}

* Cap the step at 5 ns on the fast ramp and 50 ns on the slow one. Without TMAX the 1 ms run takes 5 ns steps throughout.
.tran 5n {tramp+12u} 0 {max(5n, tramp/20000)}
.save v(ramp_end) v(vbn) v(vbp) v(rail) i(vbias_meter) i(vnc_meter) i(vtrim_meter) i(vtail_meter) i(vpa_meter) i(vpo_meter)

.control
echo "startup: transient"
run
let t_end = v(ramp_end)[0]
let last = length(time) - 1
let fail = 0

* Each load, last time outside 1 percent of its final value
foreach meter vnc_meter vtrim_meter vtail_meter vpa_meter vpo_meter
  let load = i($meter)
  let final = load[last]
  let deviation = abs(load / final - 1)
  let t_out = -1
  meas tran t_out when deviation=0.01 cross=last
  if t_out < 0
    echo "startup: no 1 percent crossing for $meter"
    let fail = 1
  else
    let after = t_out - t_end
    if after < 0
      let after = 0
    end
    let final_ua = abs(final) * 1e6
    let after_us = after * 1e6
    echo "startup: $meter final $&final_ua uA, settled $&after_us us after the ramp"
    let settle_$meter = after
  end
end

* Record for the datasheet's start-up plot
let supply = v(rail)
let vbn = v(vbn)
let vbp = v(vbp)
let nc_ua = abs(i(vnc_meter)) * 1e6
let pa_ua = abs(i(vpa_meter)) * 1e6
set wr_singlescale
set wr_vecnames
wrdata startup.dat supply vbn vbp nc_ua pa_ua

* Figures
let iref = abs(i(vnc_meter)[last]) * 24 / 28.8 * 1e6
let iref_p = abs(i(vpo_meter)[last]) * 24 / 29.7 * 1e6
let ibias = abs(i(vbias_meter)[last]) * 1e6
if fail = 0
  let settle_n = settle_vnc_meter
  if settle_vtrim_meter > settle_n
    let settle_n = settle_vtrim_meter
  end
  if settle_vtail_meter > settle_n
    let settle_n = settle_vtail_meter
  end
  let settle_p = settle_vpa_meter
  if settle_vpo_meter > settle_p
    let settle_p = settle_vpo_meter
  end
  let settle = settle_n
  if settle_p > settle
    let settle = settle_p
  end
  let settle_us = settle * 1e6
  let settle_n_us = settle_n * 1e6
  let settle_p_us = settle_p * 1e6
  echo "settle_us = $&settle_us"
  echo "settle_vbn_us = $&settle_n_us"
  echo "settle_vbp_us = $&settle_p_us"
else
  echo "startup: settling not measured"
end
echo "iref_ua = $&iref"
echo "iref_p_ua = $&iref_p"
echo "ibias_ua = $&ibias"
.endc
.end
