* Controller smoke test

.model sabuf_ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/sabuf_ctrl.vvp"]
.option method=gear reltol=1e-4

* timing
* The 2 MHz clock has its 50% points at 0.251 us + k 0.5 us, so calibration cycle n starts at 2.25 + 0.5 n us.
.param tslow=500n tfast=125n tmid={tfast/2} edge=2n
.param trelease=1u tfast_start=18.1u tfirst=18.35u tsecond=21.35u tstop=24.5u
.csparam threshold={dvdd/2}
.csparam tfirst_cs={tfirst}
.csparam tsecond_cs={tsecond}
.csparam tfast_cs={tfast}

* supply
Vdvdd dvdd 0 {dvdd}

* clock, 36 cycles at 2 MHz, then 8 MHz
Vslow clk_slow 0 pulse(0 {dvdd} 250n {edge} {edge} {tslow/2-edge} {tslow} 36)
Vfast clk_source clk_slow pulse(0 {dvdd} {tfast_start} {edge} {edge} {tfast/2-edge} {tfast})
Rclk clk_source clk 100

* reset release
Vrst rst_n_source 0 pwl(0 0 {trelease} 0 {trelease+edge} {dvdd})
Rrst rst_n_source rst_n 1k

* start pulses at E0 of each conversion
Vstart start_source 0 pwl(0 0
+ {tfirst-tmid} 0 {tfirst-tmid+edge} {dvdd} {tfirst+tmid} {dvdd} {tfirst+tmid+edge} 0
+ {tsecond-tmid} 0 {tsecond-tmid+edge} {dvdd} {tsecond+tmid} {dvdd} {tsecond+tmid+edge} 0)
Rstart start_source start 1k

* data, code 16 then code 31, LSB first
* Each bit is valid for one cycle around its capture edge E(3+4j), so a capture at a wrong edge reads a wrong code.
Vdin din_source 0 pwl(0 0
+ {tfirst+19*tfast-tmid} 0 {tfirst+19*tfast-tmid+edge} {dvdd} {tfirst+19*tfast+tmid} {dvdd} {tfirst+19*tfast+tmid+edge} 0
+ {tsecond+3*tfast-tmid} 0 {tsecond+3*tfast-tmid+edge} {dvdd} {tsecond+19*tfast+tmid} {dvdd} {tsecond+19*tfast+tmid+edge} 0)
Rdin din_source din 1k

* comparator stand-in
* Decisions at 11.25, 12.75, 14.25, 15.75 and 17.25 us read 0, 1, 0, 0, 1, so the search must end at 10110 (22).
Vcmp cmp_source 0 pwl(0 0 12.0u 0 12.1u {dvdd} 13.5u {dvdd} 13.6u 0 16.5u 0 16.6u {dvdd})
Rcmp cmp_source cmp_out 1k

* controller
Xcontroller clk rst_n start din cmp_out dac_reset p1_high p1_low p2 drive trim4 trim3 trim2 trim1 trim0
+ half cmp_en cmp_clk cal_done dvdd 0 controller

* level shifter inputs
Xload_dac_reset dac_reset 0 shifter_input
Xload_p1_high p1_high 0 shifter_input
Xload_p1_low p1_low 0 shifter_input
Xload_p2 p2 0 shifter_input
Xload_drive drive 0 shifter_input
Xload_trim4 trim4 0 shifter_input
Xload_trim3 trim3 0 shifter_input
Xload_trim2 trim2 0 shifter_input
Xload_trim1 trim1 0 shifter_input
Xload_trim0 trim0 0 shifter_input
Xload_half half 0 shifter_input
Xload_cmp_en cmp_en 0 shifter_input
Xload_cmp_clk cmp_clk 0 shifter_input
Xload_cal_done cal_done 0 shifter_input

.subckt shifter_input in vss
* pull-down gate and inverter gate of one level shifter
XN1 vss in vss vss sg13_hv_nmos w=4u l=0.45u
XN2 vss in vss vss sg13_hv_nmos w=4u l=0.45u
.ends shifter_input

.save v(clk) v(rst_n) v(dac_reset) v(p1_high) v(p1_low) v(p2) v(drive)
.save v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(half) v(cmp_en) v(cmp_clk) v(cal_done)

.control
echo "controller_check: transient to 24.5 us"
tran 0.5n 24.5u

* calibration time
echo "controller_check: calibration"
meas tran t_release when v(rst_n)=$&threshold rise=1
meas tran t_done when v(cal_done)=$&threshold rise=1
let cal_time_us = (t_done - t_release) * 1e6
echo "cal_time_us = $&cal_time_us"

* trim read at the offset window, during the search and at the end
meas tran before4 find v(trim4) at=9.0u
meas tran before3 find v(trim3) at=9.0u
meas tran before2 find v(trim2) at=9.0u
meas tran before1 find v(trim1) at=9.0u
meas tran before0 find v(trim0) at=9.0u
meas tran half_read_before find v(half) at=9.0u
meas tran half_read_search find v(half) at=12.0u
let trim_before_code = 16*(before4 gt threshold) + 8*(before3 gt threshold) + 4*(before2 gt threshold) + 2*(before1 gt threshold) + (before0 gt threshold)
let half_before_bit = half_read_before gt threshold
let half_search_bit = half_read_search gt threshold
echo "trim_before_code = $&trim_before_code"
echo "half_before = $&half_before_bit"
echo "half_during_search = $&half_search_bit"

meas tran final4 find v(trim4) at=17.9u
meas tran final3 find v(trim3) at=17.9u
meas tran final2 find v(trim2) at=17.9u
meas tran final1 find v(trim1) at=17.9u
meas tran final0 find v(trim0) at=17.9u
meas tran half_final find v(half) at=17.9u
meas tran enable_final find v(cmp_en) at=17.9u
let trim_code = 16*(final4 gt threshold) + 8*(final3 gt threshold) + 4*(final2 gt threshold) + 2*(final1 gt threshold) + (final0 gt threshold)
let half_after_bit = half_final gt threshold
let cmp_en_after_bit = enable_final gt threshold
echo "trim_code = $&trim_code"
echo "half_after = $&half_after_bit"
echo "cmp_en_after = $&cmp_en_after_bit"

* phase pulses
echo "controller_check: conversions"
let points = length(time)
let after = time[1,points-1] gt t_done
let p2_bits = v(p2) gt threshold
let p2_rises = p2_bits[1,points-1] gt p2_bits[0,points-2]
let p2_pulses = mean(p2_rises) * (points - 1)
let p2_conversion_pulses = mean(p2_rises * after) * (points - 1)
let high_bits = v(p1_high) gt threshold
let high_rises = high_bits[1,points-1] gt high_bits[0,points-2]
let p1_high_conversion_pulses = mean(high_rises * after) * (points - 1)
let low_bits = v(p1_low) gt threshold
let low_rises = low_bits[1,points-1] gt low_bits[0,points-2]
let p1_low_conversion_pulses = mean(low_rises * after) * (points - 1)
echo "p2_pulses = $&p2_pulses"
echo "p2_conversion_pulses = $&p2_conversion_pulses"
echo "p1_high_conversion_pulses = $&p1_high_conversion_pulses"
echo "p1_low_conversion_pulses = $&p1_low_conversion_pulses"

* codes read from p1_high in each capture cycle
let code_first = 0
let code_second = 0
let weight = 1
let j = 0
while j < 5
  let sample_first = tfirst_cs + (3 + 4*j) * tfast_cs + tfast_cs/2
  let sample_second = tsecond_cs + (3 + 4*j) * tfast_cs + tfast_cs/2
  meas tran bit_first find v(p1_high) at=$&sample_first
  meas tran bit_second find v(p1_high) at=$&sample_second
  let code_first = code_first + weight * (bit_first gt threshold)
  let code_second = code_second + weight * (bit_second gt threshold)
  let weight = weight * 2
  let j = j + 1
end
echo "code_first = $&code_first"
echo "code_second = $&code_second"

* phase overlap
let phases = (v(dac_reset) gt threshold) + (v(p1_high) gt threshold) + (v(p1_low) gt threshold) + (v(p2) gt threshold)
let phase_overlap_max = vecmax(phases)
echo "phase_overlap_max = $&phase_overlap_max"

* drive against the fifth p2 and the reset of a conversion
meas tran t_p2_last when v(p2)=$&threshold rise=5 td=$&tfirst_cs
meas tran t_drive_rise when v(drive)=$&threshold rise=1 td=$&tfirst_cs
meas tran t_reset_second when v(dac_reset)=$&threshold rise=1 td=$&tsecond_cs
meas tran t_drive_fall when v(drive)=$&threshold fall=1 td=$&tsecond_cs
let drive_rise_skew_ns = (t_drive_rise - t_p2_last) * 1e9
let drive_fall_skew_ns = (t_drive_fall - t_reset_second) * 1e9
echo "drive_rise_skew_ns = $&drive_rise_skew_ns"
echo "drive_fall_skew_ns = $&drive_fall_skew_ns"

* output edges and levels
let level_10 = threshold * 0.2
let level_90 = threshold * 1.8
meas tran p2_rise trig v(p2) val=$&level_10 rise=2 targ v(p2) val=$&level_90 rise=2
meas tran clock_to_p2 trig v(clk) val=$&threshold rise=1 td=7.7u targ v(p2) val=$&threshold rise=1
meas tran high_level find v(cal_done) at=24.4u
meas tran low_level find v(cmp_en) at=24.4u
let p2_rise_ns = p2_rise * 1e9
let clock_to_p2_ns = clock_to_p2 * 1e9
echo "p2_rise_ns = $&p2_rise_ns"
echo "clock_to_p2_ns = $&clock_to_p2_ns"
echo "output_high_v = $&high_level"
echo "output_low_v = $&low_level"
.endc

.end
