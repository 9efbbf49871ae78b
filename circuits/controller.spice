* Channel controller

.subckt controller clk rst_n start din cmp_out share_en
+ dac_reset p1_high p1_low p2 drive share trim4 trim3 trim2 trim1 trim0 half cmp_en cmp_clk
+ dac_reset_b p1_high_b p1_low_b p2_b drive_b share_b trim4_b trim3_b trim2_b trim1_b trim0_b half_b
+ cmp_en_b cmp_clk_b
+ cal_done dvdd vss

* input loads
* Each input is a flop or gate input of the synthesised logic (about 3 fF) at the end of a 50 um wire (5 fF).
Cin_clk clk vss 8f
Cin_rst rst_n vss 8f
Cin_start start vss 8f
Cin_din din vss 8f
Cin_cmp cmp_out vss 8f
Cin_share share_en vss 8f

* digital inputs at dvdd/2
* The bridges work against node 0, so vss must be the ground of the deck.
Ainputs [clk rst_n start din cmp_out share_en] [clk_d rst_n_d start_d din_d cmp_out_d share_en_d] controller_in
.model controller_in adc_bridge(in_low={dvdd/2} in_high={dvdd/2})

* sequencer and search
* Icarus runs build/logic/sabuf_ctrl.vvp, which make -f logic/Makefile logic compiles.
* Put this model line in every deck that uses the cell, because $ROOT is replaced in decks only:
* .model sabuf_ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/sabuf_ctrl.vvp"]
Alogic [clk_d rst_n_d start_d din_d cmp_out_d share_en_d]
+ [ dac_reset_d p1_high_d p1_low_d p2_d drive_d share_d trim4_d trim3_d trim2_d trim1_d trim0_d
+ half_d cmp_en_d cmp_clk_d cal_done_d dac_reset_bd p1_high_bd p1_low_bd p2_bd drive_bd share_bd
+ trim4_bd trim3_bd trim2_bd trim1_bd trim0_bd half_bd cmp_en_bd cmp_clk_bd]
+ sabuf_ctrl_cosim

* output flops
Xflops dac_reset_d p1_high_d p1_low_d p2_d drive_d share_d trim4_d trim3_d trim2_d trim1_d trim0_d
+ half_d cmp_en_d cmp_clk_d cal_done_d dac_reset_bd p1_high_bd p1_low_bd p2_bd drive_bd share_bd
+ trim4_bd trim3_bd trim2_bd trim1_bd trim0_bd half_bd cmp_en_bd cmp_clk_bd
+ dac_reset p1_high p1_low p2 drive share trim4 trim3 trim2 trim1 trim0 half cmp_en cmp_clk cal_done
+ dac_reset_b p1_high_b p1_low_b p2_b drive_b share_b trim4_b trim3_b trim2_b trim1_b trim0_b half_b
+ cmp_en_b cmp_clk_b
+ vss controller_flops
.ends controller

* Controller output flops
* Each bridge stands in for a flop's Q or QN, with the 1 ns edge and the 2 kOhm output resistance of a
* single-strength kit flop, into the 10 fF of a 100 um wire to its level shifter. A bridge with the flop's
* output resistance costs far fewer time points than a kit buffer cell.
.subckt controller_flops dac_reset_d p1_high_d p1_low_d p2_d drive_d share_d trim4_d trim3_d trim2_d
+ trim1_d trim0_d half_d cmp_en_d cmp_clk_d cal_done_d dac_reset_bd p1_high_bd p1_low_bd p2_bd
+ drive_bd share_bd trim4_bd trim3_bd trim2_bd trim1_bd trim0_bd half_bd cmp_en_bd cmp_clk_bd
+ dac_reset p1_high p1_low p2 drive share trim4 trim3 trim2 trim1 trim0 half cmp_en cmp_clk cal_done
+ dac_reset_b p1_high_b p1_low_b p2_b drive_b share_b trim4_b trim3_b trim2_b trim1_b trim0_b half_b
+ cmp_en_b cmp_clk_b
+ vss

* digital to dvdd levels
Aoutputs [ dac_reset_d p1_high_d p1_low_d p2_d drive_d share_d trim4_d trim3_d trim2_d trim1_d
+ trim0_d half_d cmp_en_d cmp_clk_d cal_done_d dac_reset_bd p1_high_bd p1_low_bd p2_bd drive_bd
+ share_bd trim4_bd trim3_bd trim2_bd trim1_bd trim0_bd half_bd cmp_en_bd cmp_clk_bd]
+ [ dac_reset_q p1_high_q p1_low_q p2_q drive_q share_q trim4_q trim3_q trim2_q trim1_q trim0_q
+ half_q cmp_en_q cmp_clk_q cal_done_q dac_reset_bq p1_high_bq p1_low_bq p2_bq drive_bq share_bq
+ trim4_bq trim3_bq trim2_bq trim1_bq trim0_bq half_bq cmp_en_bq cmp_clk_bq]
+ controller_out
.model controller_out dac_bridge(out_low=0 out_high={dvdd} out_undef={dvdd/2} t_rise=1n t_fall=1n)

* output resistance and wire, true side
Rout_dac_reset dac_reset_q dac_reset 2k
Cout_dac_reset dac_reset vss 10f
Rout_p1_high p1_high_q p1_high 2k
Cout_p1_high p1_high vss 10f
Rout_p1_low p1_low_q p1_low 2k
Cout_p1_low p1_low vss 10f
Rout_p2 p2_q p2 2k
Cout_p2 p2 vss 10f
Rout_drive drive_q drive 2k
Cout_drive drive vss 10f
Rout_share share_q share 2k
Cout_share share vss 10f
Rout_trim4 trim4_q trim4 2k
Cout_trim4 trim4 vss 10f
Rout_trim3 trim3_q trim3 2k
Cout_trim3 trim3 vss 10f
Rout_trim2 trim2_q trim2 2k
Cout_trim2 trim2 vss 10f
Rout_trim1 trim1_q trim1 2k
Cout_trim1 trim1 vss 10f
Rout_trim0 trim0_q trim0 2k
Cout_trim0 trim0 vss 10f
Rout_half half_q half 2k
Cout_half half vss 10f
Rout_cmp_en cmp_en_q cmp_en 2k
Cout_cmp_en cmp_en vss 10f
Rout_cmp_clk cmp_clk_q cmp_clk 2k
Cout_cmp_clk cmp_clk vss 10f
Rout_cal_done cal_done_q cal_done 2k
Cout_cal_done cal_done vss 10f

* output resistance and wire, complement side
Rout_dac_reset_b dac_reset_bq dac_reset_b 2k
Cout_dac_reset_b dac_reset_b vss 10f
Rout_p1_high_b p1_high_bq p1_high_b 2k
Cout_p1_high_b p1_high_b vss 10f
Rout_p1_low_b p1_low_bq p1_low_b 2k
Cout_p1_low_b p1_low_b vss 10f
Rout_p2_b p2_bq p2_b 2k
Cout_p2_b p2_b vss 10f
Rout_drive_b drive_bq drive_b 2k
Cout_drive_b drive_b vss 10f
Rout_share_b share_bq share_b 2k
Cout_share_b share_b vss 10f
Rout_trim4_b trim4_bq trim4_b 2k
Cout_trim4_b trim4_b vss 10f
Rout_trim3_b trim3_bq trim3_b 2k
Cout_trim3_b trim3_b vss 10f
Rout_trim2_b trim2_bq trim2_b 2k
Cout_trim2_b trim2_b vss 10f
Rout_trim1_b trim1_bq trim1_b 2k
Cout_trim1_b trim1_b vss 10f
Rout_trim0_b trim0_bq trim0_b 2k
Cout_trim0_b trim0_b vss 10f
Rout_half_b half_bq half_b 2k
Cout_half_b half_b vss 10f
Rout_cmp_en_b cmp_en_bq cmp_en_b 2k
Cout_cmp_en_b cmp_en_b vss 10f
Rout_cmp_clk_b cmp_clk_bq cmp_clk_b 2k
Cout_cmp_clk_b cmp_clk_b vss 10f
.ends controller_flops
