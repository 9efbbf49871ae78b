* sabuf column channel
.subckt sabuf_channel vh vl clk rst_n start din share_en out share cal_done vdd dvdd vss

* controller
Xcontroller clk rst_n start din cmp_out share_en
+ dac_reset p1_high p1_low p2 drive share_phase trim4 trim3 trim2 trim1 trim0 half cmp_en cmp_clk
+ dac_reset_b p1_high_b p1_low_b p2_b drive_b share_phase_b trim4_b trim3_b trim2_b trim1_b trim0_b half_b
+ cmp_en_b cmp_clk_b
+ cal_done dvdd vss controller

* analog part
Xanalog vh vl out share cmp_out
+ dac_reset p1_high p1_low p2 drive share_phase trim4 trim3 trim2 trim1 trim0 half cmp_en cmp_clk
+ dac_reset_b p1_high_b p1_low_b p2_b drive_b share_phase_b trim4_b trim3_b trim2_b trim1_b trim0_b half_b
+ cmp_en_b cmp_clk_b
+ vdd dvdd vss channel_analog
.ends sabuf_channel

* Channel without its controller
* The share bench drives two of these from one two-channel controller.
.subckt channel_analog vh vl out share cmp_out
+ dac_reset p1_high p1_low p2 drive share_phase trim4 trim3 trim2 trim1 trim0 half cmp_en cmp_clk
+ dac_reset_b p1_high_b p1_low_b p2_b drive_b share_phase_b trim4_b trim3_b trim2_b trim1_b trim0_b half_b
+ cmp_en_b cmp_clk_b
+ vdd dvdd vss

* bias
Xbias vbp vbn vdd vss bias

* DAC and buffer
Xdac vh vl vin dac_reset_hv dac_reset_hvb p1_high_hv p1_high_hvb p1_low_hv p1_low_hvb p2_hv p2_hvb vdd vss dac
Xfollower vin fo b vbp vbn vdd vss follower
Xswitch fo out drive_hv drive_hvb vdd vss line_switch

* share switch with its own level shifter, off while the supplies ramp
Xshare out share share_phase share_phase_b vdd dvdd vss share_switch

* trim, each group sinks while its bit is low
Xtrim trim4_hvb trim3_hvb trim2_hvb trim1_hvb trim0_hvb half_hv b vbn vdd vss trim_dac

* calibration comparator, output high when fo is above vin
Xcomparator fo vin cmp_clk_hv cmp_en_hv cmp_out vbn vdd dvdd vss comparator

* level shifters
* A block that takes one polarity gets a one-output shifter. The trim groups sink while their bit is low,
* so their shifters take QN on the true input and give the inverted bit.
Xshift_reset dac_reset dac_reset_b dac_reset_hv dac_reset_hvb vdd dvdd vss level_shift
Xshift_p1_high p1_high p1_high_b p1_high_hv p1_high_hvb vdd dvdd vss level_shift
Xshift_p1_low p1_low p1_low_b p1_low_hv p1_low_hvb vdd dvdd vss level_shift
Xshift_p2 p2 p2_b p2_hv p2_hvb vdd dvdd vss level_shift
Xshift_drive drive drive_b drive_hv drive_hvb vdd dvdd vss level_shift
Xshift_trim4 trim4_b trim4 trim4_hvb trim4_open vdd dvdd vss level_shift_single
Xshift_trim3 trim3_b trim3 trim3_hvb trim3_open vdd dvdd vss level_shift_single
Xshift_trim2 trim2_b trim2 trim2_hvb trim2_open vdd dvdd vss level_shift_single
Xshift_trim1 trim1_b trim1 trim1_hvb trim1_open vdd dvdd vss level_shift_single
Xshift_trim0 trim0_b trim0 trim0_hvb trim0_open vdd dvdd vss level_shift_single
Xshift_half half half_b half_hv half_open vdd dvdd vss level_shift_single
Xshift_cmp_en cmp_en cmp_en_b cmp_en_hv cmp_en_open vdd dvdd vss level_shift_single
Xshift_cmp_clk cmp_clk cmp_clk_b cmp_clk_hv cmp_clk_open vdd dvdd vss level_shift_single

* estimated wire loads
* Until the channel is drawn, every net between blocks carries 0.1 fF per um of Metal2 over field, with
* lengths from a column floor plan 60 um wide: the DAC and comparator sit beside the follower, the
* shifters in a row above the DAC, and the bias lines run the column's height.
* vin, b and fo carry no estimate: the follower is drawn, and its extraction holds the wiring inside it.
* Their routes to the DAC, trim DAC, comparator and switch wait for the channel's own drawing.
Cwire_vbp vbp vss 30f $ bias to Pa, Po, 300 um
Cwire_vbn vbn vss 30f $ bias to Nc, the trim units and the comparator tail, 300 um
Cwire_reset dac_reset_hv vss 5f $ shifter to DAC switch, 50 um, each phase and complement
Cwire_resetb dac_reset_hvb vss 5f
Cwire_p1_high p1_high_hv vss 5f
Cwire_p1_highb p1_high_hvb vss 5f
Cwire_p1_low p1_low_hv vss 5f
Cwire_p1_lowb p1_low_hvb vss 5f
Cwire_p2 p2_hv vss 5f
Cwire_p2b p2_hvb vss 5f
Cwire_drive drive_hv vss 10f $ shifter to the line switch, 100 um
Cwire_driveb drive_hvb vss 10f
Cwire_trim4 trim4_hvb vss 8f $ shifter to the trim switches, 80 um
Cwire_trim3 trim3_hvb vss 8f
Cwire_trim2 trim2_hvb vss 8f
Cwire_trim1 trim1_hvb vss 8f
Cwire_trim0 trim0_hvb vss 8f
Cwire_half half_hv vss 8f
Cwire_cmp_en cmp_en_hv vss 8f $ shifter to the comparator, 80 um
Cwire_cmp_clk cmp_clk_hv vss 8f
Cwire_cmp_out cmp_out vss 8f $ comparator to the controller input, 80 um
.ends channel_analog
