* Conversion bench body
* reltol 1e-3 halves the run and moved the static figures of a tt sample by 2 uV. With it, one ss_cold
* sample stopped with 'timestep too small' at a comparator decision, which a 100 pA current tolerance let
* finish; with the low-current follower another stopped as the comparator powered down at the end of the
* calibration, which a 1 nA tolerance lets finish with its figures within 1 uV of a run at reltol 5e-4
* (doc/notes/run_cost.md). With the follower's whole-finger mirrors, static samples stopped the same
* way at 1 nA, during the supply ramp and at conversions; a 10 uV voltage tolerance and the truncation
* factor of 15 (scripts/schedule.py) let them finish with figures within 1 uV of a run at reltol 5e-4.
.option klu method=gear reltol=1e-3 abstol=1e-9 vntol=1e-5

* supplies, ramped from zero
Vdd vdd 0 pwl(0 0 1u {vdd})
Vdvdd dvdd 0 pwl(0 0 1u {dvdd})

* bias timer at rest for the operating point
* The operating point is solved with both supplies at 0 V, where the bias's filter bypass timer is a
* capacitor between two off transistors. In some ss_cold mismatch samples its matrix is singular, and
* ngspice's transient fallback then leaves the follower's nodes charged. The timer starts at 0 V in every
* run that converges, and .ic holds it there for the operating point only (see the note Static bench
* operating point). If the bias block renames the node, ngspice warns and signoff voids the run.
.ic v(xchannel.xanalog.xbias.timer)=0

* gamma references through 1 kOhm
Vh vh_source 0 {vh_level}
Rh vh_source vh 1k
Vl vl_source 0 {vl_level}
Rl vl_source vl 1k

* logic inputs through 200 Ohm
Rclk clk_source clk 200
Rrst rst_n_source rst_n 200
Rstart start_source start 200
Rdin din_source din 200

* mode off, the share bus a group of one
* With share_en low the share switch stays open, and the bus is its own wire, 200 um of Metal2.
Vshare_en share_en_source 0 0
Rshare_en share_en_source share_en 200
Cbus share 0 20f

* channel and panel line
.include circuits/sabuf_channel.spice
Xchannel vh vl clk rst_n start din share_en out share cal_done vdd dvdd 0 sabuf_channel
Rline out far 3k
Cline far 0 10p

.control
save v(far) v(xchannel.xanalog.vin) v(xchannel.xanalog.fo) v(xchannel.xanalog.p2_hv) v(xchannel.xanalog.drive_hv) v(xchannel.xanalog.half_hv) v(cal_done) v(rst_n)
+ vdd#branch v(xchannel.trim4) v(xchannel.trim3) v(xchannel.trim2) v(xchannel.trim1) v(xchannel.trim0)
* The controller's A devices make ngspice cut trtol from 7 to 1 for the whole circuit. Set it again
* from the bench's schedule, 15 or 25, well above the analog default of 7 (doc/notes/run_cost.md).
set xtrtol=$&truncation
tran 2n $&tstop 0 $&tmax
let far = v(far)
let vin = v(xchannel.xanalog.vin)
let fo = v(xchannel.xanalog.fo)
let p2 = v(xchannel.xanalog.p2_hv)
let drive = v(xchannel.xanalog.drive_hv)
let half = v(xchannel.xanalog.half_hv)
let cal_done = v(cal_done)
let rst_n = v(rst_n)
let ivdd = vdd#branch
let trim4 = v(xchannel.trim4)
let trim3 = v(xchannel.trim3)
let trim2 = v(xchannel.trim2)
let trim1 = v(xchannel.trim1)
let trim0 = v(xchannel.trim0)
set wr_singlescale
set wr_vecnames
wrdata wave.dat far vin fo p2 drive half cal_done rst_n ivdd trim4 trim3 trim2 trim1 trim0
.endc
