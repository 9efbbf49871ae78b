* Level shifter
.subckt level_shift in inb out outb vdd dvdd vss

* Latch and true output
* Both outputs are taken from the latch's one node, so they stay complementary even when both inputs are high.
Xsingle in inb out mid vdd dvdd vss level_shift_single

* Complement output
XNmid midb mid vss vss sg13_hv_nmos w=1u l=0.45u ; small stage, one more inversion for outb
XPmid midb mid vdd vdd sg13_hv_pmos w=2u l=0.4u ; twice the NMOS
XNoutb outb midb vss vss sg13_hv_nmos w=4u l=0.45u ; as the true output's NMOS
XPoutb outb midb vdd vdd sg13_hv_pmos w=8u l=0.4u ; as the true output's PMOS

* Output bias for fast ramps
* This plate keeps outb near vdd until the buffers take over.
XCoutb outb vdd cap_cmim w=4u l=4u ; about 24 fF, twice the gate, wire and junction load of a DAC phase on outb
.ends level_shift
