sabuf power-up, reset held, no clock
* A 100 pA current tolerance and the default solver instead of KLU: once vin and fo lost their estimated
* wire loads, the 1 ms ramps stopped with 'timestep too small' at ss_cold under KLU, and with the
* tolerance alone at tt; both changes together finish all three corners (doc/notes/powerup.md).
.option method=gear reltol=1e-4 abstol=1e-10

* run control
* The deck runs twice: dvdd ramping with vdd, then dvdd starting only when vdd is up.
.param lagging=0
.csparam tramp_cs={tramp}

* supplies, ramped from zero
Vdd vdd 0 pwl(0 0 {tramp} {vdd})
* dvdd leaves zero 1 ns late, so the PWL times still rise when the two ramps start together.
Vdvdd dvdd 0 pwl(0 0 {lagging*tramp+1n} 0 {lagging*tramp+tramp+1n} {dvdd})

* gamma references through 1 kOhm, ramped with vdd
Vh vh_source 0 pwl(0 0 {tramp} 1.9)
Rh vh_source vh 1k
Vl vl_source 0 pwl(0 0 {tramp} 1.3)
Rl vl_source vl 1k

* reset held low through 200 Ohm, no clock
Vrst rst_source 0 0
Rrst rst_source rst_n 200
Cin_rst rst_n 0 8f

* controller output flops
* dac_reset is set under reset: its flop is a reset flop read at Q_N, as the synthesis maps a set flop.
Xflop_reset dac_reset_b dac_reset 0 0 rst_n dvdd 0 sg13g2_dfrbp_1
Xflop_p1_high p1_high p1_high_b 0 0 rst_n dvdd 0 sg13g2_dfrbp_1
Xflop_p1_low p1_low p1_low_b 0 0 rst_n dvdd 0 sg13g2_dfrbp_1
Xflop_p2 p2 p2_b 0 0 rst_n dvdd 0 sg13g2_dfrbp_1
Xflop_drive drive drive_b 0 0 rst_n dvdd 0 sg13g2_dfrbp_1
Xflop_share share_phase share_phase_b 0 0 rst_n dvdd 0 sg13g2_dfrbp_1

* flop to shifter wires, 100 um each
Cwire_reset_q dac_reset 0 10f
Cwire_reset_qn dac_reset_b 0 10f
Cwire_p1_high_q p1_high 0 10f
Cwire_p1_high_qn p1_high_b 0 10f
Cwire_p1_low_q p1_low 0 10f
Cwire_p1_low_qn p1_low_b 0 10f
Cwire_p2_q p2 0 10f
Cwire_p2_qn p2_b 0 10f
Cwire_drive_q drive 0 10f
Cwire_drive_qn drive_b 0 10f
Cwire_share_q share_phase 0 10f
Cwire_share_qn share_phase_b 0 10f

* level shifters
Xshift_reset dac_reset dac_reset_b dac_reset_hv dac_reset_hvb vdd dvdd 0 level_shift
Xshift_p1_high p1_high p1_high_b p1_high_hv p1_high_hvb vdd dvdd 0 level_shift
Xshift_p1_low p1_low p1_low_b p1_low_hv p1_low_hvb vdd dvdd 0 level_shift
Xshift_p2 p2 p2_b p2_hv p2_hvb vdd dvdd 0 level_shift
Xshift_drive drive drive_b drive_hv drive_hvb vdd dvdd 0 level_shift

* shifter to switch wires, as in the channel
Cwire_reset dac_reset_hv 0 5f
Cwire_resetb dac_reset_hvb 0 5f
Cwire_p1_high p1_high_hv 0 5f
Cwire_p1_highb p1_high_hvb 0 5f
Cwire_p1_low p1_low_hv 0 5f
Cwire_p1_lowb p1_low_hvb 0 5f
Cwire_p2 p2_hv 0 5f
Cwire_p2b p2_hvb 0 5f
Cwire_drive drive_hv 0 10f
Cwire_driveb drive_hvb 0 10f

* bias, DAC and follower
* The trim switches sit in their reset state (every group sinking, half unit off).
Xbias vbp vbn vdd 0 bias
Xdac vh vl vin dac_reset_hv dac_reset_hvb p1_high_hv p1_high_hvb p1_low_hv p1_low_hvb p2_hv p2_hvb vdd 0 dac
Xfollower vin fo b vbp vbn vdd 0 follower
Xtrim vdd vdd vdd vdd vdd 0 b vbn vdd 0 trim_dac

* line switch and panel line
Xswitch fo out drive_hv drive_hvb vdd 0 line_switch
Rline out far 3k
Cline far 0 10p

* share switch with its own shifter, onto the bus of a group of one
Xshare out share share_phase share_phase_b vdd dvdd 0 share_switch
Cbus share 0 20f ; the bus's own wire, 200 um of Metal2

.control
* The controller's A devices are absent, so trtol stays at its analog default.
set wr_singlescale
set wr_vecnames
let tramp = tramp_cs
let tstep = tramp / 1000
let tmax = tramp / 200

* dvdd with vdd
echo "powerup: supplies ramped together"
let tstop = tramp + 3u
save v(vdd) v(dvdd) v(dac_reset_hv) v(dac_reset_hvb) v(p1_high_hv) v(p1_high_hvb) v(p1_low_hv) v(p1_low_hvb)
+ v(p2_hv) v(p2_hvb) v(drive_hv) v(drive_hvb) v(xshare.gate) v(xshare.gateb) vh#branch
tran $&tstep $&tstop 0 $&tmax
let supply = v(vdd)
let logic_supply = v(dvdd)
let reset_nmos = v(dac_reset_hv)
let reset_pmos = v(dac_reset_hvb)
let high_nmos = v(p1_high_hv)
let high_pmos = v(p1_high_hvb)
let low_nmos = v(p1_low_hv)
let low_pmos = v(p1_low_hvb)
let transfer_nmos = v(p2_hv)
let transfer_pmos = v(p2_hvb)
let drive_nmos = v(drive_hv)
let drive_pmos = v(drive_hvb)
let share_nmos = v(xshare.gate)
let share_pmos = v(xshare.gateb)
let vh_current = -vh#branch
wrdata powerup_together.dat supply logic_supply reset_nmos reset_pmos high_nmos high_pmos low_nmos low_pmos transfer_nmos transfer_pmos drive_nmos drive_pmos share_nmos share_pmos vh_current

* dvdd after vdd
echo "powerup: dvdd lagging vdd by one ramp"
alterparam lagging=1
reset
let tstop = 2 * tramp + 3u
tran $&tstep $&tstop 0 $&tmax
let supply = v(vdd)
let logic_supply = v(dvdd)
let reset_nmos = v(dac_reset_hv)
let reset_pmos = v(dac_reset_hvb)
let high_nmos = v(p1_high_hv)
let high_pmos = v(p1_high_hvb)
let low_nmos = v(p1_low_hv)
let low_pmos = v(p1_low_hvb)
let transfer_nmos = v(p2_hv)
let transfer_pmos = v(p2_hvb)
let drive_nmos = v(drive_hv)
let drive_pmos = v(drive_hvb)
let share_nmos = v(xshare.gate)
let share_pmos = v(xshare.gateb)
let vh_current = -vh#branch
wrdata powerup_lag.dat supply logic_supply reset_nmos reset_pmos high_nmos high_pmos low_nmos low_pmos transfer_nmos transfer_pmos drive_nmos drive_pmos share_nmos share_pmos vh_current
.endc
.end
