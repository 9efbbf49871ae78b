sabuf share bench, two channels on one share bus with the mode off and then on

* both controllers in one co-simulation, compiled by make logic
.model sabuf_ctrl_pair_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/sabuf_ctrl_pair.vvp"]

* clock, reset, start, share_en and each channel's din
.include benches/stimulus/share.spice

* options of the conversion benches (the note Channel run cost)
.option klu method=gear reltol=1e-3 abstol=1e-9

* supplies, ramped from zero
Vdd vdd 0 pwl(0 0 1u {vdd})
Vdvdd dvdd 0 pwl(0 0 1u {dvdd})

* vdd meters, one per channel
Vmeter_left vdd vdd_left 0
Vmeter_right vdd vdd_right 0

* bias timers at rest for the operating point
* As in the channel bench, each bias's filter bypass timer is held at 0 V for the operating point only.
.ic v(xleft.xbias.timer)=0 v(xright.xbias.timer)=0

* gamma references through 1 kOhm, shared by both channels
Vh vh_source 0 {vh_level}
Rh vh_source vh 1k
Vl vl_source 0 {vl_level}
Rl vl_source vl 1k

* logic inputs through 200 Ohm
Rclk clk_source clk 200
Rrst rst_n_source rst_n 200
Rstart start_source start 200
Rshare_en share_en_source share_en 200
Rdin_left din_left_source din_left 200
Rdin_right din_right_source din_right 200

* both controllers
Xcontrol clk rst_n start share_en din_left cmp_out_left din_right cmp_out_right
+ dac_reset_left p1_high_left p1_low_left p2_left drive_left share_left trim4_left trim3_left trim2_left
+ trim1_left trim0_left half_left cmp_en_left cmp_clk_left
+ dac_reset_b_left p1_high_b_left p1_low_b_left p2_b_left drive_b_left share_b_left trim4_b_left
+ trim3_b_left trim2_b_left trim1_b_left trim0_b_left half_b_left cmp_en_b_left cmp_clk_b_left
+ cal_done_left
+ dac_reset_right p1_high_right p1_low_right p2_right drive_right share_right trim4_right trim3_right
+ trim2_right trim1_right trim0_right half_right cmp_en_right cmp_clk_right
+ dac_reset_b_right p1_high_b_right p1_low_b_right p2_b_right drive_b_right share_b_right trim4_b_right
+ trim3_b_right trim2_b_right trim1_b_right trim0_b_right half_b_right cmp_en_b_right cmp_clk_b_right
+ cal_done_right
+ dvdd 0 controller_pair

* left channel and its panel line
.include circuits/sabuf_channel.spice
Xleft vh vl out_left share cmp_out_left
+ dac_reset_left p1_high_left p1_low_left p2_left drive_left share_left trim4_left trim3_left trim2_left
+ trim1_left trim0_left half_left cmp_en_left cmp_clk_left
+ dac_reset_b_left p1_high_b_left p1_low_b_left p2_b_left drive_b_left share_b_left trim4_b_left
+ trim3_b_left trim2_b_left trim1_b_left trim0_b_left half_b_left cmp_en_b_left cmp_clk_b_left
+ vdd_left dvdd 0 channel_analog
Rline_left out_left far_left 3k
Cline_left far_left 0 10p

* right channel and its panel line
Xright vh vl out_right share cmp_out_right
+ dac_reset_right p1_high_right p1_low_right p2_right drive_right share_right trim4_right trim3_right
+ trim2_right trim1_right trim0_right half_right cmp_en_right cmp_clk_right
+ dac_reset_b_right p1_high_b_right p1_low_b_right p2_b_right drive_b_right share_b_right trim4_b_right
+ trim3_b_right trim2_b_right trim1_b_right trim0_b_right half_b_right cmp_en_b_right cmp_clk_b_right
+ vdd_right dvdd 0 channel_analog
Rline_right out_right far_right 3k
Cline_right far_right 0 10p

* share bus wire, 200 um of Metal2 as in the conversion benches
Cbus share 0 20f

.control
save v(far_left) v(far_right) v(xleft.p2_hv) v(xright.p2_hv)
+ v(xleft.drive_hv) v(xleft.drive_hvb) v(xright.drive_hv) v(xright.drive_hvb)
+ v(xleft.xshare.gate) v(xleft.xshare.gateb) v(xright.xshare.gate) v(xright.xshare.gateb)
+ v(cal_done_left) v(cal_done_right) vmeter_left#branch vmeter_right#branch v(vdd) v(share)
* The controller's A devices make ngspice cut trtol from 7 to 1 for the whole circuit. Set it again
* from the bench's schedule, 15 or 25, well above the analog default of 7 (doc/notes/run_cost.md).
set xtrtol=$&truncation
tran 2n $&tstop 0 $&tmax
let far_left = v(far_left)
let far_right = v(far_right)
let p2_left = v(xleft.p2_hv)
let p2_right = v(xright.p2_hv)
let drive_left = v(xleft.drive_hv)
let driveb_left = v(xleft.drive_hvb)
let drive_right = v(xright.drive_hv)
let driveb_right = v(xright.drive_hvb)
let share_gate_left = v(xleft.xshare.gate)
let share_gateb_left = v(xleft.xshare.gateb)
let share_gate_right = v(xright.xshare.gate)
let share_gateb_right = v(xright.xshare.gateb)
let cal_done_left = v(cal_done_left)
let cal_done_right = v(cal_done_right)
let ivdd_left = vmeter_left#branch
let ivdd_right = vmeter_right#branch
let supply = v(vdd)
let bus = v(share)
set wr_singlescale
set wr_vecnames
wrdata wave.dat far_left far_right p2_left p2_right drive_left driveb_left drive_right driveb_right
+ share_gate_left share_gateb_left share_gate_right share_gateb_right cal_done_left cal_done_right
+ ivdd_left ivdd_right supply bus
.endc
.end
