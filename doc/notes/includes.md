# Missing channel include

The conversion benches first failed to elaborate, because benches/conversion.spice instantiated sabuf_channel without including circuits/sabuf_channel.spice. The channel is never listed as a cell, so signoff does not supply it. The body now includes it.

## Nested cells

The share switch holds its own level shifter, and the two-output level shifter holds the one-output one. signoff writes a listed cell's own subcircuits after it, so each run's cell file carries level_shift and level_shift_single twice, and ngspice logs "redefinition of .subckt level_shift, ignored" and the same for level_shift_single. The copies come from the same files and are the same, and ngspice keeps the first. None of these cells is drawn, so no copy hides a layout; a shifter that is drawn later must come out of the share switch and the two-output shifter and be instantiated beside them.
