# Missing channel include

The conversion benches first failed to elaborate, because benches/conversion.spice instantiated sabuf_channel without including circuits/sabuf_channel.spice. The channel is never listed as a cell, so signoff does not supply it. The body now includes it.
