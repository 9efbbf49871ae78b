# Gain error of the follower

The follower's error at code 31 minus its error at code 0 is its gain error. It is negative and alike in every mismatch sample, so with the trim centred at mid-code the ends sit on either side of it: it is the floor of the static error. The static bench prints it as gain_mv (far end minus vin at code 31, minus the same at code 0), and the model bench gives its parts.

## Cause

Every drain that moves with the code changes a branch current, and every such change lowers the output at high codes. The model finds each part by holding one device's current at its mid-code drain voltage and solving the follower again at codes 0 and 31 (model block runs at 27 C, follower extracted at 973ac72, VL 1.3 V, VH 1.9 V, trim code 16):

| Part of the gain error (mV) | tt | ss | ff |
|---|---|---|---|
| Nc, drain on node c, counted three times (M4, M2 and M1) | -1.70 | -1.83 | -1.61 |
| Pa, drain on node a, counted once in M1 | -0.53 | -0.56 | -0.37 |
| trim sinks and balance source on node b | -0.12 | -0.13 | -0.12 |
| Po, drain on fo | -0.13 | -0.12 | -0.11 |
| M1, drain-source voltage | -0.10 | -0.09 | -0.10 |
| M3, drain-source voltage | -0.13 | -0.13 | -0.14 |
| whole follower | -2.72 | -2.87 | -2.44 |

The first suspect, M1 and M3 carrying the level across drain and source while M2 and M4 see only a Vsg, gives under 0.25 mV: at L of 4 um the hv PMOS changes its current by only 0.17% per volt of Vsd. Nc's output conductance gives two thirds. Node c swings from about 0.49 V at code 0 to 1.06 V at code 31, Nc's current rises by 0.56% over that swing, and the change passes through M4, M2 and M1 alike. The gain error grows when hot (-2.53, -2.72 and -2.97 mV at -20, 27 and 85 C with tt transistors).

## Attempts

A change to M1 to M4 or their drains cannot reach the Nc and Pa parts, since those currents are set by single-device sources whose drains are the nodes that carry the level. Three changes were tried on the model's block runs and, for the start-up, on the start-up bench at ss_cold:

| Attempt | Model gain error at tt | Cost |
|---|---|---|
| Nc at L of 24 um (five 12 um fingers), the bias block's vbn diode and its feed to vbp at the same fingers | -1.93 mV | 1,440 um2 of gate on vbn: bias_startup 4.18 us at ss_cold against 3 us |
| the same with the vbn plate removed, Nc's gate in its place | -1.93 mV | bias_startup 3.01 us at ss_cold against 3 us |
| Pa and Po at L of 8 um as well, with the vbp diode | -1.77 mV | four times the gate on vbp as well (not run on the start-up bench) |

None reaches the aim of 1 mV, and each costs the locked start-up row, so the follower keeps Nc at L of 12 um. A cascode on Nc would cut the largest part, but node c has only 0.42 V at code 0 with ss transistors at -20 C, too little for two devices in saturation, and the architecture keeps single-device sources. The gain error stays in the README's margin column as an unmet aim, with the static bench's figures.

## Sign-off figures

The clean-clone sign-off at commit cca106d gives the model bench's parts (model block runs at 27 C with each corner's process) and the static bench's gain_mv over 20 mismatch samples (whole channel, extracted follower, DAC, trim DAC and comparator):

| Figure (mV) | tt | ss_cold | ff_hot |
|---|---|---|---|
| model, Nc | -1.70 | -1.75 | -1.69 |
| model, Pa | -0.53 | -0.48 | -0.44 |
| model, trim sinks and balance source | -0.12 | -0.14 | -0.10 |
| model, Po | -0.13 | -0.10 | -0.13 |
| model, M1 | -0.10 | -0.08 | -0.12 |
| model, M3 | -0.13 | -0.11 | -0.16 |
| model, whole follower | -2.72 | -2.67 | -2.65 |
| static bench gain_mv, range of 20 samples | -2.67 to -2.78 | -2.62 to -2.73 | -2.60 to -2.71 |
| static bench, worst static error | 2.44 | 2.53 | 2.66 |

The model's whole-follower figure falls inside the transistors' range at every corner. The aims of 1 mV of gain error and 2 mV of static error stay missed.
