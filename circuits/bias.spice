* Bias reference
.subckt bias vbp vbn vdd vss

* Core PMOS mirror, half units at 1.25 uA
Xcore_mirror_a core_upper_a core_pmos_gate vdd vdd sg13_hv_pmos w=3u l=4u $ half unit of the vbp density, 2.4 um per uA at L of 4 um
Xcore_mirror_b core_upper_b core_pmos_gate vdd vdd sg13_hv_pmos w=3u l=4u $ half unit, diode side
Xcore_pcascode_a core_cascode core_pmos_cascode core_upper_a vdd sg13_hv_pmos w=3u l=1u $ low Vsg, high-swing cascode
Xcore_pcascode_b core_pmos_gate core_pmos_cascode core_upper_b vdd sg13_hv_pmos w=3u l=1u $ as core_pcascode_a
Xcore_pmos_shift core_pmos_gate core_pmos_cascode vss rppd w=0.5u l=920u b=0 $ 0.6 V at 1.25 uA sets Vsd near 0.7 V

* Weak-inversion pair, K = 8
Xcore_nmos_shift core_cascode core_gate vss rppd w=0.5u l=616u b=0 $ 0.4 V at 1.25 uA sets the pair Vds
Xcore_ncascode_a core_gate core_cascode core_drain_a vss sg13_hv_nmos w=5u l=1u $ low Vgs, high-swing cascode
Xcore_ncascode_b core_pmos_cascode core_cascode core_drain_b vss sg13_hv_nmos w=5u l=1u $ matches core_ncascode_a
Xpair_a core_drain_a core_gate vss vss sg13_hv_nmos w=25u l=2u ng=2 $ W/L 12.5 at 1.25 uA, the old current density, near weak inversion
Xpair_b1 core_drain_b core_gate degeneration vss sg13_hv_nmos w=25u l=2u ng=2 $ one of eight pair_a units
Xpair_b2 core_drain_b core_gate degeneration vss sg13_hv_nmos w=25u l=2u ng=2 $ one of eight pair_a units
Xpair_b3 core_drain_b core_gate degeneration vss sg13_hv_nmos w=25u l=2u ng=2 $ one of eight pair_a units
Xpair_b4 core_drain_b core_gate degeneration vss sg13_hv_nmos w=25u l=2u ng=2 $ one of eight pair_a units
Xpair_b5 core_drain_b core_gate degeneration vss sg13_hv_nmos w=25u l=2u ng=2 $ one of eight pair_a units
Xpair_b6 core_drain_b core_gate degeneration vss sg13_hv_nmos w=25u l=2u ng=2 $ one of eight pair_a units
Xpair_b7 core_drain_b core_gate degeneration vss sg13_hv_nmos w=25u l=2u ng=2 $ one of eight pair_a units
Xpair_b8 core_drain_b core_gate degeneration vss sg13_hv_nmos w=25u l=2u ng=2 $ one of eight pair_a units
Xdegeneration degeneration vss vss rppd w=1u l=196u b=0 $ n Ut ln 8 over R gives 1.25 uA

* Sink diode, 5 uA
* Four core halves, so the sink branch charges vbn's gates within the filter bypass at start-up.
Xsink_feed sink_upper core_pmos_gate vdd vdd sg13_hv_pmos w=12u l=4u ng=2 $ four core halves
Xsink_pcascode sink_cascode core_pmos_cascode sink_upper vdd sg13_hv_pmos w=12u l=1u ng=2 $ as core_pcascode_a
Xsink_shift sink_cascode sink_gate vss rppd w=0.5u l=276u b=0 $ 0.7 V at 5 uA sets the diode Vds near 0.6 V
Xsink_ncascode sink_gate sink_cascode sink_source vss sg13_hv_nmos w=12u l=1u ng=2 $ low Vgs, high-swing cascode
Xsink_diode sink_source sink_gate vss vss sg13_hv_nmos w=12u l=12u ng=2 $ vbn density, 2.4 um per uA at L of 12 um; two 6 um fingers, the finger of Nc

* Source diode, 7.5 uA
* One and a half sink branches, so vbp slews its plates down within the filter bypass at start-up.
Xsource_feed source_lower sink_gate vss vss sg13_hv_nmos w=18u l=12u ng=3 $ 1.5 sink_diode units, the same fingers
Xsource_ncascode source_cascode sink_cascode source_lower vss sg13_hv_nmos w=18u l=1u ng=3 $ 1.5 sink_ncascode units
Xsource_shift source_gate source_cascode vss rppd w=0.5u l=220u b=0 $ 0.85 V at 7.5 uA sets the diode Vsd near 0.7 V
Xsource_pcascode source_gate source_cascode source_upper vdd sg13_hv_pmos w=18u l=1u ng=3 $ low Vsg, high-swing cascode
Xsource_diode source_upper source_gate vdd vdd sg13_hv_pmos w=18u l=4u ng=3 $ vbp density, 2.4 um per uA at L of 4 um; three 6 um fingers, the finger of Pa and Po

* Output filters
Xfilter_n sink_gate vbn vss rppd w=0.5u l=230u b=0 $ 120 kOhm; with the plate and the gates of Nc, the comparator tail and the trim generator, 400 kHz at tt
Xplate_n1 vbn vss cap_cmim w=30u l=30u $ one plate, since the load gates add about 1 pF and every pF more slows vbn at start-up
Xfilter_p source_gate vbp vss rppd w=0.5u l=230u b=0 $ 120 kOhm; with the plates and the gates of Pa and Po, 350 kHz at tt
Xplate_p1 vbp vdd cap_cmim w=30u l=30u $ largest cmim plate
Xplate_p2 vbp vdd cap_cmim w=30u l=30u $ largest cmim plate

* Start-up latch
Xsense sense core_pmos_gate vdd vdd sg13_hv_pmos w=24u l=4u ng=2 $ 10 uA, five times the keeper
Xkeeper sense armed vss vss sg13_hv_nmos w=0.5u l=60u $ about 2 uA, holds sense low until the core runs
Xarm_p armed sense vdd vdd sg13_hv_pmos w=1u l=1u $ small inverter
Xarm_n armed sense vss vss sg13_hv_nmos w=1u l=1u $ small inverter
Xsense_plate sense vss cap_cmim w=7u l=7u $ keeps sense low through a fast ramp
Xkick core_cascode sense vdd vdd sg13_hv_pmos w=2u l=1u $ tens of uA into the pair while armed

* Filter bypass timer
Xtimer_reset timer armed vss vss sg13_hv_nmos w=1u l=1u $ holds the timer until the core runs
Xtimer_charge timer core_pmos_gate vdd vdd sg13_hv_pmos w=2u l=4u $ about 0.8 uA
Xtimer_plate timer vss cap_cmim w=30u l=30u $ about 1.35 pF, near 2.8 us to the inverter threshold at 0.8 uA
Xbypass_p1 bypass timer vdd vdd sg13_hv_pmos w=1u l=1u $ small inverter
Xbypass_n1 bypass timer vss vss sg13_hv_nmos w=1u l=1u $ small inverter
Xbypass_p2 bypass_n bypass vdd vdd sg13_hv_pmos w=1u l=1u $ small inverter
Xbypass_n2 bypass_n bypass vss vss sg13_hv_nmos w=1u l=1u $ small inverter
Xbypass_filter_n sink_gate bypass vbn vss sg13_hv_nmos w=0.5u l=0.45u $ tens of kOhm, small against the 120 kOhm filter; minimum size, so little charge reaches vbn at turn-off
Xbypass_filter_p vbp bypass_n source_gate vdd sg13_hv_pmos w=1u l=0.4u $ tens of kOhm, small against the 120 kOhm filter; small, so little charge reaches vbp at turn-off
.ends bias
