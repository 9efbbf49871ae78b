* Conversion bench body with the trim code held
* This is benches/conversion.spice with the controller and channel_analog instantiated apart. The
* controller still calibrates and sequences, but the trim DAC's inputs and their complements come from
* the parameter held_code (scripts/drift.py sets it) through the controller's own output flop model,
* so the trim stays at a code found in another run.
.option klu method=gear reltol=1e-3 abstol=1e-9 vntol=1e-5

* supplies, ramped from zero
Vdd vdd 0 pwl(0 0 1u {vdd})
Vdvdd dvdd 0 pwl(0 0 1u {dvdd})

* bias timer at rest for the operating point, as in benches/conversion.spice
.ic v(xanalog.xbias.timer)=0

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
Vshare_en share_en_source 0 0
Rshare_en share_en_source share_en 200
Cbus share 0 20f

* controller, its own trim outputs ending on their wires
Xcontrol clk rst_n start din cmp_out share_en
+ dac_reset p1_high p1_low p2 drive share_phase search4 search3 search2 search1 search0 half cmp_en cmp_clk
+ dac_reset_b p1_high_b p1_low_b p2_b drive_b share_phase_b search4_b search3_b search2_b search1_b search0_b
+ half_b cmp_en_b cmp_clk_b
+ cal_done dvdd 0 controller

* held code, one bit a line
.param held4={floor(held_code/16) - 2*floor(held_code/32)}
.param held3={floor(held_code/8) - 2*floor(held_code/16)}
.param held2={floor(held_code/4) - 2*floor(held_code/8)}
.param held1={floor(held_code/2) - 2*floor(held_code/4)}
.param held0={held_code - 2*floor(held_code/2)}
Vheld4 held4_level 0 {dvdd*held4}
Vheld3 held3_level 0 {dvdd*held3}
Vheld2 held2_level 0 {dvdd*held2}
Vheld1 held1_level 0 {dvdd*held1}
Vheld0 held0_level 0 {dvdd*held0}
Vheld4_b held4_b_level 0 {dvdd*(1 - held4)}
Vheld3_b held3_b_level 0 {dvdd*(1 - held3)}
Vheld2_b held2_b_level 0 {dvdd*(1 - held2)}
Vheld1_b held1_b_level 0 {dvdd*(1 - held1)}
Vheld0_b held0_b_level 0 {dvdd*(1 - held0)}
Vheld_idle idle_level 0 0
Aheld [held4_level held3_level held2_level held1_level held0_level held4_b_level held3_b_level held2_b_level
+ held1_b_level held0_b_level idle_level]
+ [held4_d held3_d held2_d held1_d held0_d held4_bd held3_bd held2_bd held1_bd held0_bd idle_d] held_in
.model held_in adc_bridge(in_low={dvdd/2} in_high={dvdd/2})

* held code through the flop model, its other outputs unused
Xheld idle_d idle_d idle_d idle_d idle_d idle_d held4_d held3_d held2_d held1_d held0_d idle_d idle_d idle_d
+ idle_d idle_d idle_d idle_d idle_d idle_d idle_d held4_bd held3_bd held2_bd held1_bd held0_bd idle_d idle_d
+ idle_d
+ unused_reset unused_p1_high unused_p1_low unused_p2 unused_drive unused_share trim4 trim3 trim2 trim1 trim0
+ unused_half unused_cmp_en unused_cmp_clk unused_cal_done
+ unused_reset_b unused_p1_high_b unused_p1_low_b unused_p2_b unused_drive_b unused_share_b
+ trim4_b trim3_b trim2_b trim1_b trim0_b unused_half_b unused_cmp_en_b unused_cmp_clk_b
+ 0 controller_flops

* channel without its controller, and the panel line
.include circuits/sabuf_channel.spice
Xanalog vh vl out share cmp_out
+ dac_reset p1_high p1_low p2 drive share_phase trim4 trim3 trim2 trim1 trim0 half cmp_en cmp_clk
+ dac_reset_b p1_high_b p1_low_b p2_b drive_b share_phase_b trim4_b trim3_b trim2_b trim1_b trim0_b half_b
+ cmp_en_b cmp_clk_b
+ vdd dvdd 0 channel_analog
Rline out far 3k
Cline far 0 10p

.control
save v(far) v(xanalog.vin) v(xanalog.fo) v(xanalog.p2_hv) v(xanalog.drive_hv) v(xanalog.half_hv) v(cal_done) v(rst_n)
+ vdd#branch v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
* The controller's A devices make ngspice cut trtol from 7 to 1 for the whole circuit. Set it again
* from the bench's schedule, as benches/conversion.spice does.
set xtrtol=$&truncation
tran 2n $&tstop 0 $&tmax
let far = v(far)
let vin = v(xanalog.vin)
let fo = v(xanalog.fo)
let p2 = v(xanalog.p2_hv)
let drive = v(xanalog.drive_hv)
let half = v(xanalog.half_hv)
let cal_done = v(cal_done)
let rst_n = v(rst_n)
let ivdd = vdd#branch
let trim4 = v(trim4)
let trim3 = v(trim3)
let trim2 = v(trim2)
let trim1 = v(trim1)
let trim0 = v(trim0)
set wr_singlescale
set wr_vecnames
wrdata wave.dat far vin fo p2 drive half cal_done rst_n ivdd trim4 trim3 trim2 trim1 trim0
.endc
