* Two-channel controller

.subckt controller_pair clk rst_n start share_en din_left cmp_out_left din_right cmp_out_right
+ dac_reset_left p1_high_left p1_low_left p2_left drive_left share_left trim4_left trim3_left trim2_left
+ trim1_left trim0_left half_left
+ cmp_en_left cmp_clk_left dac_reset_b_left p1_high_b_left p1_low_b_left p2_b_left drive_b_left share_b_left
+ trim4_b_left
+ trim3_b_left trim2_b_left trim1_b_left trim0_b_left half_b_left cmp_en_b_left cmp_clk_b_left cal_done_left
+ dac_reset_right p1_high_right p1_low_right p2_right drive_right share_right trim4_right trim3_right
+ trim2_right trim1_right trim0_right half_right
+ cmp_en_right cmp_clk_right dac_reset_b_right p1_high_b_right p1_low_b_right p2_b_right drive_b_right
+ share_b_right trim4_b_right
+ trim3_b_right trim2_b_right trim1_b_right trim0_b_right half_b_right cmp_en_b_right cmp_clk_b_right
+ cal_done_right
+ dvdd vss

* Icarus's vvp engine runs once in a process, so the share bench holds both channels' controllers in one
* d_cosim. Each channel's outputs leave through the controller's own flop model.

* input loads
* Each shared input drives both controllers, so it carries two flop inputs and their wires.
Cin_clk clk vss 16f
Cin_rst rst_n vss 16f
Cin_start start vss 16f
Cin_share share_en vss 16f
Cin_din_left din_left vss 8f
Cin_cmp_left cmp_out_left vss 8f
Cin_din_right din_right vss 8f
Cin_cmp_right cmp_out_right vss 8f

* digital inputs at dvdd/2
Ainputs [clk rst_n start share_en din_left cmp_out_left din_right cmp_out_right]
+ [clk_d rst_n_d start_d share_en_d din_left_d cmp_out_left_d din_right_d cmp_out_right_d] controller_pair_in
.model controller_pair_in adc_bridge(in_low={dvdd/2} in_high={dvdd/2})

* both sequencers
* Icarus runs build/logic/sabuf_ctrl_pair.vvp, which make -f logic/Makefile logic compiles.
* Put this model line in every deck that uses the cell, because $ROOT is replaced in decks only:
* .model sabuf_ctrl_pair_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/sabuf_ctrl_pair.vvp"]
Alogic [clk_d rst_n_d start_d share_en_d din_left_d cmp_out_left_d din_right_d cmp_out_right_d]
+ [ dac_reset_left_d p1_high_left_d p1_low_left_d p2_left_d drive_left_d share_left_d trim4_left_d
+ trim3_left_d trim2_left_d trim1_left_d
+ trim0_left_d half_left_d cmp_en_left_d cmp_clk_left_d cal_done_left_d dac_reset_b_left_d p1_high_b_left_d
+ p1_low_b_left_d p2_b_left_d
+ drive_b_left_d share_b_left_d trim4_b_left_d trim3_b_left_d trim2_b_left_d trim1_b_left_d trim0_b_left_d
+ half_b_left_d cmp_en_b_left_d
+ cmp_clk_b_left_d
+ dac_reset_right_d p1_high_right_d p1_low_right_d p2_right_d drive_right_d share_right_d trim4_right_d
+ trim3_right_d trim2_right_d trim1_right_d
+ trim0_right_d half_right_d cmp_en_right_d cmp_clk_right_d cal_done_right_d dac_reset_b_right_d
+ p1_high_b_right_d p1_low_b_right_d p2_b_right_d
+ drive_b_right_d share_b_right_d trim4_b_right_d trim3_b_right_d trim2_b_right_d trim1_b_right_d
+ trim0_b_right_d half_b_right_d cmp_en_b_right_d
+ cmp_clk_b_right_d]
+ sabuf_ctrl_pair_cosim

* output flops, the left channel
Xflops_left dac_reset_left_d p1_high_left_d p1_low_left_d p2_left_d drive_left_d share_left_d trim4_left_d
+ trim3_left_d trim2_left_d
+ trim1_left_d trim0_left_d half_left_d cmp_en_left_d cmp_clk_left_d cal_done_left_d dac_reset_b_left_d
+ p1_high_b_left_d p1_low_b_left_d
+ p2_b_left_d drive_b_left_d share_b_left_d trim4_b_left_d trim3_b_left_d trim2_b_left_d trim1_b_left_d
+ trim0_b_left_d half_b_left_d cmp_en_b_left_d
+ cmp_clk_b_left_d
+ dac_reset_left p1_high_left p1_low_left p2_left drive_left share_left trim4_left trim3_left trim2_left
+ trim1_left trim0_left half_left
+ cmp_en_left cmp_clk_left cal_done_left dac_reset_b_left p1_high_b_left p1_low_b_left p2_b_left drive_b_left
+ share_b_left
+ trim4_b_left trim3_b_left trim2_b_left trim1_b_left trim0_b_left half_b_left cmp_en_b_left cmp_clk_b_left
+ vss controller_flops

* output flops, the right channel
Xflops_right dac_reset_right_d p1_high_right_d p1_low_right_d p2_right_d drive_right_d share_right_d
+ trim4_right_d trim3_right_d trim2_right_d
+ trim1_right_d trim0_right_d half_right_d cmp_en_right_d cmp_clk_right_d cal_done_right_d dac_reset_b_right_d
+ p1_high_b_right_d p1_low_b_right_d
+ p2_b_right_d drive_b_right_d share_b_right_d trim4_b_right_d trim3_b_right_d trim2_b_right_d trim1_b_right_d
+ trim0_b_right_d half_b_right_d cmp_en_b_right_d
+ cmp_clk_b_right_d
+ dac_reset_right p1_high_right p1_low_right p2_right drive_right share_right trim4_right trim3_right
+ trim2_right trim1_right trim0_right half_right
+ cmp_en_right cmp_clk_right cal_done_right dac_reset_b_right p1_high_b_right p1_low_b_right p2_b_right
+ drive_b_right share_b_right
+ trim4_b_right trim3_b_right trim2_b_right trim1_b_right trim0_b_right half_b_right cmp_en_b_right
+ cmp_clk_b_right
+ vss controller_flops
.ends controller_pair
