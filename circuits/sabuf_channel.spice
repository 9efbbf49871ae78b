* sabuf column channel
.subckt sabuf_channel vh vl clk rst_n start din out cal_done vdd dvdd vss

* bias
Xbias vbp vbn vdd vss bias

* DAC and buffer
Xdac vh vl vin dac_reset_hv dac_reset_hvb p1_high_hv p1_high_hvb p1_low_hv p1_low_hvb p2_hv p2_hvb vdd vss dac
Xfollower vin fo b vbp vbn vdd vss follower
Xswitch fo out drive_hv drive_hvb vdd vss line_switch

* trim, each group sinks while its bit is low
Xtrim trim4_hvb trim3_hvb trim2_hvb trim1_hvb trim0_hvb half_hv b vbn vdd vss trim_dac

* calibration comparator, output high when fo is above vin
Xcomparator fo vin cmp_clk_hv cmp_en_hv cmp_out vbn vdd dvdd vss comparator

* controller
Xcontroller clk rst_n start din cmp_out dac_reset p1_high p1_low p2 drive trim4 trim3 trim2 trim1 trim0
+ half cmp_en cmp_clk cal_done dvdd vss controller

* level shifters
Xshift_reset dac_reset dac_reset_hv dac_reset_hvb vdd dvdd vss level_shift
Xshift_p1_high p1_high p1_high_hv p1_high_hvb vdd dvdd vss level_shift
Xshift_p1_low p1_low p1_low_hv p1_low_hvb vdd dvdd vss level_shift
Xshift_p2 p2 p2_hv p2_hvb vdd dvdd vss level_shift
Xshift_drive drive drive_hv drive_hvb vdd dvdd vss level_shift
Xshift_trim4 trim4 trim4_hv trim4_hvb vdd dvdd vss level_shift
Xshift_trim3 trim3 trim3_hv trim3_hvb vdd dvdd vss level_shift
Xshift_trim2 trim2 trim2_hv trim2_hvb vdd dvdd vss level_shift
Xshift_trim1 trim1 trim1_hv trim1_hvb vdd dvdd vss level_shift
Xshift_trim0 trim0 trim0_hv trim0_hvb vdd dvdd vss level_shift
Xshift_half half half_hv half_hvb vdd dvdd vss level_shift
Xshift_cmp_en cmp_en cmp_en_hv cmp_en_hvb vdd dvdd vss level_shift
Xshift_cmp_clk cmp_clk cmp_clk_hv cmp_clk_hvb vdd dvdd vss level_shift
.ends sabuf_channel
