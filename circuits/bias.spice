* Bias reference
.subckt bias vbp vbn vdd vss

* PMOS mirror, one unit per branch
Xmirror_a upper_a pmos_gate vdd vdd sg13_hv_pmos w=24u l=4u ng=2 $ output unit, 10 uA
Xmirror_b upper_b pmos_gate vdd vdd sg13_hv_pmos w=24u l=4u ng=2 $ diode unit, defines vbp
Xmirror_out upper_out pmos_gate vdd vdd sg13_hv_pmos w=24u l=4u ng=2 $ feeds the sink diode
Xcascode_a core_cascode pmos_cascode upper_a vdd sg13_hv_pmos w=24u l=1u $ low Vsg keeps the unit at Vsd 0.7 V
Xcascode_b pmos_gate pmos_cascode upper_b vdd sg13_hv_pmos w=24u l=1u $ as cascode_a
Xcascode_out sink_cascode pmos_cascode upper_out vdd sg13_hv_pmos w=24u l=1u $ as cascode_a
Rpmos_shift pmos_gate pmos_cascode vss rppd w=0.5u l=115u b=0 $ 0.6 V at 10 uA sets the unit Vsd

* Weak-inversion pair
Rcore_shift core_cascode core_gate vss rppd w=0.5u l=77u b=0 $ 0.4 V at 10 uA sets the pair Vds
Xcore_cascode_a core_gate core_cascode core_drain_a vss sg13_hv_nmos w=40u l=1u $ near weak inversion, low Vgs
Xcore_cascode_b pmos_cascode core_cascode core_drain_b vss sg13_hv_nmos w=40u l=1u $ matches core_cascode_a
Xpair_a core_drain_a core_gate vss vss sg13_hv_nmos w=200u l=2u ng=10 $ W/L 100 holds 10 uA near weak inversion
Xpair_b1 core_drain_b core_gate degeneration vss sg13_hv_nmos w=200u l=2u ng=10 $ K = 8 units
Xpair_b2 core_drain_b core_gate degeneration vss sg13_hv_nmos w=200u l=2u ng=10 $ K = 8 units
Xpair_b3 core_drain_b core_gate degeneration vss sg13_hv_nmos w=200u l=2u ng=10 $ K = 8 units
Xpair_b4 core_drain_b core_gate degeneration vss sg13_hv_nmos w=200u l=2u ng=10 $ K = 8 units
Xpair_b5 core_drain_b core_gate degeneration vss sg13_hv_nmos w=200u l=2u ng=10 $ K = 8 units
Xpair_b6 core_drain_b core_gate degeneration vss sg13_hv_nmos w=200u l=2u ng=10 $ K = 8 units
Xpair_b7 core_drain_b core_gate degeneration vss sg13_hv_nmos w=200u l=2u ng=10 $ K = 8 units
Xpair_b8 core_drain_b core_gate degeneration vss sg13_hv_nmos w=200u l=2u ng=10 $ K = 8 units
Rdegeneration degeneration vss vss rppd w=2u l=60u b=0 $ n Ut ln 8 over R gives 10 uA

* Sink diode
Rsink_shift sink_cascode sink_gate vss rppd w=0.5u l=96u b=0 $ 0.5 V at 10 uA sets the diode Vds near 0.6 V
Xsink_cascode sink_gate sink_cascode sink_source vss sg13_hv_nmos w=24u l=1u $ low Vgs for a high-swing cascode
Xsink_diode sink_source sink_gate vss vss sg13_hv_nmos w=24u l=12u $ unit of the vbn contract, 10 uA

* Output filters
Rfilter_n sink_gate vbn vss rppd w=0.5u l=115u b=0 $ with the load gates and Cfilter_n, 350 kHz
Cfilter_n1 vbn vss cap_cmim w=30u l=30u $ largest cmim plate
Cfilter_n2 vbn vss cap_cmim w=30u l=30u $ largest cmim plate
Cfilter_n3 vbn vss cap_cmim w=30u l=30u $ largest cmim plate
Rfilter_p pmos_gate vbp vss rppd w=0.5u l=115u b=0 $ with the load gates and Cfilter_p, 350 kHz
Cfilter_p1 vbp vdd cap_cmim w=30u l=30u $ largest cmim plate
Cfilter_p2 vbp vdd cap_cmim w=30u l=30u $ largest cmim plate
Cfilter_p3 vbp vdd cap_cmim w=30u l=30u $ largest cmim plate

* Start-up latch
Xsense sense pmos_gate vdd vdd sg13_hv_pmos w=24u l=4u ng=2 $ one unit, five times the keeper
Xkeeper sense armed vss vss sg13_hv_nmos w=0.5u l=60u $ about 2 uA, holds sense low until the core runs
Xarm_p armed sense vdd vdd sg13_hv_pmos w=1u l=1u $ small inverter
Xarm_n armed sense vss vss sg13_hv_nmos w=1u l=1u $ small inverter
Csense sense vss cap_cmim w=7u l=7u $ keeps sense low through a fast ramp
Xkick core_cascode sense vdd vdd sg13_hv_pmos w=1u l=4u $ about 20 uA into the pair while armed

* Filter bypass timer
Xtimer_reset timer armed vss vss sg13_hv_nmos w=1u l=1u $ holds the timer until the core runs
Xtimer_charge timer pmos_gate vdd vdd sg13_hv_pmos w=2u l=4u $ about 0.8 uA
Ctimer timer vss cap_cmim w=21u l=21u $ about 1.5 us to the inverter threshold
Xbypass_p1 bypass timer vdd vdd sg13_hv_pmos w=1u l=1u $ small inverter
Xbypass_n1 bypass timer vss vss sg13_hv_nmos w=1u l=1u $ small inverter
Xbypass_p2 bypass_n bypass vdd vdd sg13_hv_pmos w=1u l=1u $ small inverter
Xbypass_n2 bypass_n bypass vss vss sg13_hv_nmos w=1u l=1u $ small inverter
Xbypass_filter_n sink_gate bypass vbn vss sg13_hv_nmos w=2u l=0.45u $ a few kOhm, little charge
Xbypass_filter_p vbp bypass_n pmos_gate vdd sg13_hv_pmos w=4u l=0.4u $ a few kOhm, little charge
.ends bias
