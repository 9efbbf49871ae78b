* Share switch
.subckt share_switch out share phase phaseb vdd dvdd vss

* Level shifter
* The shifter's own power-up state holds its out low and outb high while the supplies ramp, as it does
* for the DAC phases and the line switch, so the share switch stays off until the controller drives it.
Xshift phase phaseb gate gateb vdd dvdd vss level_shift

* Transmission gate
* Each line's share RC is (3 kOhm + Ron) x 10 pF, whatever the group size, against 1.8 us of share
* phase at 10 MHz. Ron hardly matters beside the line's 3 kOhm, so the gate is kept small: its off
* leakage and its charge land on the held line, and its capacitance on out and on the bus.
XNpass out gate share vss sg13_hv_nmos w=3u l=0.45u ; carries the 1.3 V end, 0.8 kOhm there with the PMOS
XPpass out gateb share vdd sg13_hv_pmos w=4.5u l=0.4u ; carries the 1.9 V end, where body effect takes most of the NMOS's drive, 1.1 kOhm there at ss_cold
.ends share_switch
