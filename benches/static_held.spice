sabuf static error with the trim code held, codes 0, 8, 16, 24 and 31 between 1.3 V and 1.9 V

* controller co-simulation, compiled by make logic
.model sabuf_ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/sabuf_ctrl.vvp"]

* clock, reset, start and din
.include benches/stimulus/static.spice

* supplies, references, controller, channel with its trim held, and panel line
.include benches/held_conversion.spice
.end
