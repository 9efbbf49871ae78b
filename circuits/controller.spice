* Channel controller

.subckt controller clk rst_n start din cmp_out dac_reset p1_high p1_low p2 drive trim4 trim3 trim2 trim1 trim0
+ half cmp_en cmp_clk cal_done dvdd vss

* input gates
* buf_1 gives each input the gate load of a real logic input
Xin_clk clk_gate clk dvdd vss sg13g2_buf_1
Xin_rst rst_n_gate rst_n dvdd vss sg13g2_buf_1
Xin_start start_gate start dvdd vss sg13g2_buf_1
Xin_din din_gate din dvdd vss sg13g2_buf_1
Xin_cmp cmp_out_gate cmp_out dvdd vss sg13g2_buf_1

* digital inputs at dvdd/2
* The bridges work against node 0, so vss must be the ground of the deck.
Ainputs [clk_gate rst_n_gate start_gate din_gate cmp_out_gate] [clk_d rst_n_d start_d din_d cmp_out_d] controller_in
.model controller_in adc_bridge(in_low={dvdd/2} in_high={dvdd/2})

* sequencer and search
* Icarus runs build/logic/sabuf_ctrl.vvp, which make -f logic/Makefile logic compiles.
* Put this model line in every deck that uses the cell, because $ROOT is replaced in decks only:
* .model sabuf_ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/sabuf_ctrl.vvp"]
Alogic [clk_d rst_n_d start_d din_d cmp_out_d]
+ [dac_reset_d p1_high_d p1_low_d p2_d drive_d trim4_d trim3_d trim2_d trim1_d trim0_d half_d cmp_en_d cmp_clk_d cal_done_d]
+ sabuf_ctrl_cosim

* flop outputs
* The bridges stand in for the output flops, so the kit buffers behind them give every port a real drive.
Aoutputs [dac_reset_d p1_high_d p1_low_d p2_d drive_d trim4_d trim3_d trim2_d trim1_d trim0_d half_d cmp_en_d cmp_clk_d cal_done_d]
+ [dac_reset_q p1_high_q p1_low_q p2_q drive_q trim4_q trim3_q trim2_q trim1_q trim0_q half_q cmp_en_q cmp_clk_q cal_done_q]
+ controller_out
.model controller_out dac_bridge(out_low=0 out_high={dvdd} out_undef={dvdd/2} t_rise=1n t_fall=1n)

* output buffers
* buf_2 drives one level shifter input and its wire within 1 ns
Xout_dac_reset dac_reset dac_reset_q dvdd vss sg13g2_buf_2
Xout_p1_high p1_high p1_high_q dvdd vss sg13g2_buf_2
Xout_p1_low p1_low p1_low_q dvdd vss sg13g2_buf_2
Xout_p2 p2 p2_q dvdd vss sg13g2_buf_2
Xout_drive drive drive_q dvdd vss sg13g2_buf_2
Xout_trim4 trim4 trim4_q dvdd vss sg13g2_buf_2
Xout_trim3 trim3 trim3_q dvdd vss sg13g2_buf_2
Xout_trim2 trim2 trim2_q dvdd vss sg13g2_buf_2
Xout_trim1 trim1 trim1_q dvdd vss sg13g2_buf_2
Xout_trim0 trim0 trim0_q dvdd vss sg13g2_buf_2
Xout_half half half_q dvdd vss sg13g2_buf_2
Xout_cmp_en cmp_en cmp_en_q dvdd vss sg13g2_buf_2
Xout_cmp_clk cmp_clk cmp_clk_q dvdd vss sg13g2_buf_2
Xout_cal_done cal_done cal_done_q dvdd vss sg13g2_buf_2
.ends controller
