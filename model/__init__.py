# sabuf error and noise model
