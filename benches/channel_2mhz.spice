sabuf channel at a 2 MHz conversion clock, codes 0, 31, 0 and 16 between 1.3 V and 1.9 V

* controller co-simulation, compiled by make logic
.model sabuf_ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/sabuf_ctrl.vvp"]

* clock, reset, start and din
.include benches/stimulus/channel_2mhz.spice

* supplies, references, channel and panel line
.include benches/conversion.spice
.end
