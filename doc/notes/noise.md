# Output noise

The noise bench (benches/noise.spice) estimates the noise at the far end of the line with `.noise` on the schematic, from 1 kHz to 10 MHz. The channel sits in its state after a conversion: the DAC holds vin at mid-scale on C1 and C2 with the fifth p2 still on and every other switch open, the trim is at code 16 with the half unit off, the comparator is parked, and the line switch is on. Sampled kT/C noise of the hold capacitor is left out, because `.noise` has no sampling. The figure is an estimate, since ngspice has no periodic noise analysis.

## How the bench holds vin

In the channel vin floats on C1 and C2 (3.75 pF each) after the last transfer, and M1's gate-source capacitance (about 1.4 pF with the low-current follower, near 8 pF with the first) sits on it. The bench keeps that state and gives the floating node only a DC level.

| Element | Purpose |
|---|---|
| Vhold, 1.6 V | hold level, and the noise input source (ac 1) |
| Lhold, 1 GH, Vhold to vin | sets vin at DC, makes no noise, and is 6.3 TOhm at 1 kHz against the 80 MOhm of the hold node |
| Xprobe, rppd 0.5 um by 115 um at 1 uA | an rppd bar, to show that rppd makes thermal noise |

The input-referred figure that `.noise` gives is not used, because the gain from Vhold through the inductor is near zero in the band. With the inductors at 100 GH instead, out_uv at tt stayed at 194.70 uV (with the 2 pF C2 of the first DAC), so the inductor does not load the hold node in the band.

## Running it

You run it at one corner with `signoff sim signoff/sabuf.toml noise --corner tt` (or ss_cold, ff_hot). The run takes a few seconds.

| Figure | Meaning |
|---|---|
| out_uv | output noise, vin floating (the output_noise row) |
| line_noise_uv | the 3 kOhm line resistor's share |
| rest_noise_uv | everything else, in quadrature: every block's extracted devices |
| out_fixed_uv | output noise with vin held by Vhold (Lhold set to 1 nH), for comparison |
| rppd_ohm, rppd_noise_nv, rppd_thermal_nv | the probe resistance, its noise density from 100 to 101 kHz, and sqrt(4kTR) |

Every analog block is simulated extracted, under device names that the layout sets, so the bench names no device but the line resistor; the model (doc/notes/model.md) splits the noise into the follower, the bias lines and the line. Earlier versions of the bench listed the bias devices by their schematic names; the figures below that name bias_filter_noise_uv come from those versions.

## Results

The low-current follower, in the sign-off in .ci/run at commit 104b945 (follower extracted, every other block from its schematic):

| Figure | Aim | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| out_uv, .noise | 127 | 150 | 97.9 | 87.5 | 109.7 |
| noise_uv, model | 127 | 150 | 100.3 | 89.7 | 112.3 |

The aim of 127 uV, 15% inside the limit at every corner, is met with 17 uV to spare at ff_hot. The model splits the total into the follower's own devices (54.8, 49.7 and 60.8 uV), the bias lines through vbp and vbn (83.4, 74.1 and 93.7 uV) and the line resistor with the switch (10.2, 9.2 and 11.4 uV). The follower's share barely rose although its gm fell about four times (51.5 uV at tt before); the bias share fell, since vin follows node a by 0.16 instead of 0.60. Of the bias share, the two filter resistors (120 kOhm each, near 350 and 400 kHz with their plates and load gates) make most: 54.5 uV (vbn) and 50.1 uV (vbp) at tt in the noise bench's list of contributors.

The first follower's figures follow.


Schematic, one run at each corner with `signoff sim signoff/sabuf.toml noise --corner CORNER`, with C1 and C2 at 3 pF and the fifth p2 on.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| out_uv (limit 150 uV) | 100.2 | 86.2 | 118.1 |
| out_fixed_uv | 56.0 | 51.0 | 61.4 |
| bias_filter_noise_uv | 70.3 | 60.5 | 82.1 |
| follower_noise_uv (the follower's seven devices, a figure the bench no longer prints) | 45.7 | 40.7 | 52.2 |
| rppd_noise_nv | 31.15 | 29.90 | 32.46 |
| rppd_thermal_nv | 31.15 | 29.90 | 32.46 |

With the follower drawn and extracted (its fingers merged), one run at tt with `signoff sim signoff/sabuf.toml noise --corner tt`, without the estimated loads on vin, b and fo, reads out_uv 101.38, out_fixed_uv 56.01, bias_filter_noise_uv 70.85 and rest_noise_uv 48.51 uV. The README gives out_uv at every corner from the last sign-off run.

The rppd probe matches 4kTR within 0.1%, so the kit's rppd makes thermal noise in `.noise`. The filter resistors of vbp and vbn stay the largest contributors.

## Design failures

**Operating point failed.** With the DAC in place, gmin stepping and source stepping both failed. The DAC's inner node (C1) is reached only through open switches. The bench then gave that node its own 1 GH inductor to the hold level. Now the fifth p2 stays on in the hold state, so C1's node joins vin, and the operating point converges by gmin stepping at every corner.

**`noise` aborted.** The noise input was Vh, which had no ac value, so `noise` stopped and out_uv and rppd_noise_nv printed empty. Vhold now carries ac 1 and is the input. The probe's noise now runs over 100 to 101 kHz, and its resistance is kept in a string variable, because a vector of the operating-point plot cannot be read after the noise plots.

**Noise over the limit.** The floating hold node raises the output noise from 56 uV (vin held) to 195 uV at tt. M1's gate-source capacitance against C2 makes vin follow node a, so M1 no longer holds node a, and current noise from Pa and from the bias lines reaches node b and the line three to four times more strongly (xbias.xfilter_p gives 28 uV with vin held and 107 uV with vin floating). The bias lines then dominate: each filter resistor adds about kT/C of its line (the plates and the Pa, Po or sink gates), and below the filter corner the reference's own devices pass unfiltered.

Trial runs on modified copies of the schematic with the 2 pF DAC (not kept in the project) gave:

| Trial | tt | ff_hot |
|---|---|---|
| as designed | 194.7 | 237.6 |
| four times the filter plates on vbp and vbn, same resistors | 154.9 | not run |
| the same plates, filter resistors a quarter as long | 162.4 | not run |
| 2 pF more on vin | 125.1 | 145.2 |
| 2 pF more on vin and four times the filter plates | 100.3 | 117.9 |
| 8 pF more on vin | 82.3 | not run |

Only a larger hold capacitance met the row at ff_hot. The fix keeps the fifth p2 on after the conversion, so C1 joins C2 on vin (hold_node.md), and raises both to 3 pF, a 6 pF hold, with C1 sized on the measured load. The bias filters are unchanged. The first noise runs, with the 2 pF DAC and both switches open, read 194.7, 162.5 and 237.6 uV.

## With the bias drawn

With every block drawn and extracted, the sign-off at commit 6e65b74 reads out_uv 103.5, 92.5 and 115.8 uV at tt, ss_cold and ff_hot (108.9 at ff_hot with the bias from its schematic at cca106d), and the model 106.6, 95.3 and 119.1 uV, of which the bias lines give 90.9, 80.9 and 102.0 uV (82.8, 73.6 and 93.1 before). The aim of 127 uV is still met. Which extracted part of the bias raised its share was not traced.
