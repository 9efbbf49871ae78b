# Error and noise model

The model (model/) computes the channel's 32 output levels, its power-up trim search and its output noise from a handful of small block simulations at one corner. Every parameter comes from those runs; nothing is typed in from another run. The model bench (`model`, model/bench.py) runs the blocks, the model and, next to them, the static bench's own sequence on transistors, so that the model can be held against the extracted follower at the same corner.

## Equations

**Follower.** The DC solution is KCL at nodes a, b, c and fo, with the simulated current of each device:

| Node | Equation |
|---|---|
| a | I_Pa(V_a) = I_M1(V_a - vin, V_a) + I_M2(V_a - V_b) |
| b | I_M2(V_a - V_b) = I_M4(V_b - V_c) + I_trim(code, half, V_b) |
| c | I_M4(V_b - V_c) = I_Nc(V_c) |
| fo | I_Po(V_fo) = I_M3(V_fo - V_c, V_fo) |

M1 and M3 carry their own Vsd (their drains are on vss), so channel-length modulation enters as it does in the circuit. The diodes M2 and M4 have Vsd = Vsg. The offset is V_fo - vin = (Vsg1 - Vsg2) + (Vsg3 - Vsg4). Group j of the trim DAC sinks while bit j of the code is low, and the half unit adds its own current during the search.

**DAC.** vin's charge is Q(V), the integral of the measured vin capacitance C_vin(V), and C1 is a plain capacitance. A reset leaves vin at VL plus the reset charge. p1 leaves C1 at the reference plus its select charge. A transfer joins vin and C1 at the level V that keeps Q(vin) + C1 V_C1, and when p2 opens again vin keeps the transfer charge on top of that. After the fifth transfer p2 stays on, so vin is the joined level plus the last-transfer charge over both capacitors. With no switch charge and C1 equal to the vin node this is V_m = (V_{m-1} + VL + D_m (VH - VL))/2.

**Calibration.** The model loads mid-scale as the controller does (reset, C1 at VH, one transfer, p2 open) with the vin capacitance that the enabled comparator gives, and runs model.calibration.search on its own offset at that level, in mV.

**Drift.** The trim is searched once, so the model also gives the offset's move with temperature at a held code. After the calibration at the corner's own temperature, the bias, pair and source runs are made again at -20 C and at 85 C, each in a copy of the corner's header with its one .temp line rewritten, with the corner's process, supply, seed and cell netlist. Each end builds its own follower, and the bench takes the offset at the mid-scale level that the calibration loads at VH 1.9 V, with the trim held at the code found at the corner's temperature and the half unit off. drift_mv is |offset(85 C) - offset(-20 C)|. A header with no .temp line, more than one, or an option that sets the temperature fails the bench.

**Noise.** After a conversion vin floats on C1, C2 and its load, and M1's gate charge follows node a. vin therefore moves by k v_a, where

    k = C_g / (C_meas + C_g A)

C_g is M1's gate charge per volt of node a plus the wiring between vin and a, C_meas is vin's capacitance measured with the follower working, and A is the gain from vin to node a in that measurement. M1 then pulls node a with gm1 (1 - k) instead of gm1. The small-signal KCL of the four nodes gives the gains G_p and G_n from vbp and vbn to fo and the output resistance R_out. At the far end

    S_far = |H|^2 (S_fo + S_bias + 4kT (R_line + R_switch)),   H = 1 / (1 + j 2 pi f C_line (R_out + R_switch + R_line))

S_fo is the follower's own noise at fo with vin floating, and S_bias the density of G_p v_bp + G_n v_bn, which keeps the correlation of the two bias lines. The noise figure is the integral from 1 kHz to 10 MHz, with each interval taken as a power law.

## Block runs

Each run writes its deck and data in the bench's run folder and includes the corner's header and cell netlist. The follower's devices are taken from its extracted netlist by their connections.

| Deck | Circuit | Gives |
|---|---|---|
| bias.sp | bias block | vbp and vbn |
| pairs.sp | M1 and M3 over Vsg (2 mV steps) and Vsd (0.1 V steps), M2 and M4 as diodes | I(Vsg, Vsd) and I(Vsg) |
| sources.sp | Pa, Po, Nc, the trim DAC with every group off and each trim group, at vbp and vbn and at 1 mV more on the gate; the line switch at 1.6 V | I(V), output conductance, gate transconductance, switch resistance; the all-off sweep is the balance source's base current, taken out of each group's sweep |
| dac_capacitance.sp | DAC with C1 held at VL, follower, trim, comparator parked and enabled, line switch, bias | C_vin at 1.3, 1.6 and 1.9 V |
| dac_charge.sp | DAC through four level shifters, conversions of code 31 at VH 1.9 V and code 7 at VH 1.5 V with waits of 1.5 us | C1 from the charge balance of each transfer, and the reset, select, transfer and last-transfer charges |
| follower_noise.sp | DAC holding vin through 1 GH, follower, trim at the model's code, comparator parked, line switch open, ideal bias levels, M1 alone at the operating point | S_fo, C_meas, A, C_g |
| bias_noise.sp | bias block loaded as in the channel, with a noiseless probe of G_p v_bp + G_n v_bn | S_bias, and the noise of each line |
| static/static.sp | benches/static.spice with its includes filled in | far - vin at codes 0, 8, 16, 24 and 31, and the trim code, on transistors |
| drift_cold/, drift_hot/ | header.spice with .temp -20 or 85, then bias.sp, pairs.sp and sources.sp again | the follower at each end of the temperature range |

The drift runs need the DC offset alone, so they sweep only the neighbourhood of the corner's operating point (Vsg within 0.3 V, Vsd within 0.4 V, each source's drain within 0.4 V, on the same grid points) and skip the sources' gate shift, which only the noise uses. They take about 2 s of CPU at each end where the full runs take about 7 s. At tt on the follower of commit 73e0b1c the narrow and the full sweeps gave the same offsets at codes 0, 15, 16, 17 and 31 to better than 1 nV at -20, 27 and 85 C.

The reset and transfer charges are taken against the step that the switch sees, because most of them is the follower's kick through M1's gate that the opening switch stores. The kick decays with a time constant near 0.5 us, so each vin reading is the limit of three reads 0.25 us apart, taken as a single exponential.

## Running it

You run the bench at one corner with

    signoff sim signoff/sabuf.toml model --corner tt --out build/exp/model/tt

It needs build/logic/sabuf_ctrl.vvp (make logic) and the extracted follower (make layout). It prints its progress, then its figures. The rows read these:

| Figure | Meaning |
|---|---|
| code_err_max_mv | largest error of the 32 levels at VL 1.3 V, VH 1.5 V, against VL + code (VH - VL)/32, trimmed at that reference |
| monotonic | 1 where the 32 levels rise with every code at both VH 1.5 V and VH 1.9 V |
| noise_uv | far-end noise from 1 kHz to 10 MHz |
| agree_mv | largest model-minus-transistor difference of far - vin over codes 0, 8, 16, 24 and 31 at VH 1.9 V, with the model at the transistors' trim code |
| drift_mv | move of the offset from -20 to 85 C at the calibration's mid-scale level and trim code (row model_drift) |

With the drift it also prints drift_signed_mv (85 C minus -20 C), drift_uv_per_k, the offset at the held code at each end (drift_offset_cold_mv, drift_offset_hot_mv), the offset at code 16 at each end (drift_raw_cold_mv, drift_raw_hot_mv), the held code and the code that the search finds at each end (drift_code_held, drift_code_cold, drift_code_hot). drift.md compares them with the whole channel on transistors.

It also prints the trim code of each side, the offset before trim, the trim step, C1, the vin capacitances, k, the gains and each part of the noise. The run folder keeps model_levels.csv (the 32 levels and errors at both references), codes.csv (the 32 levels at VH 1.5 V alone, for the datasheet's transfer plot) and model_noise.csv (the far-end density and its parts).

## Results

The low-current follower, in the sign-off in .ci/run at commit 104b945 (the transistor side is the extracted follower with every other block on its schematic, nominal):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| code_err_max_mv (limit 6) | 0.71 | 0.74 | 1.23 |
| monotonic | 1 | 1 | 1 |
| noise_uv (limit 150) | 100.3 | 89.7 | 112.3 |
| agree_mv (limit 1.5) | 0.041 | 0.090 | 0.017 |
| trim code, model and transistors | 16, 16 | 17, 17 | 15, 15 |
| coupling k (limit 0.2, hold_coupling) | 0.159 | 0.143 | 0.180 |
| G_p, G_n | -1.86, -1.86 | -1.84, -1.79 | -1.88, -1.91 |
| noise parts: follower, bias lines, line (uV) | 54.8, 83.4, 10.2 | 49.7, 74.1, 9.2 | 60.8, 93.7, 11.4 |

The model's search leaves out the comparator's own offset (below), so where the crossing lies within a few tenths of a mV of a threshold, the two searches can end one code apart. That happened at tt in one run during the design (model 16, transistors 17), and the agreement row then gave no figure, since it was printed only for equal codes. The bench now compares the model's static errors at the transistors' trim code, and prints agree_model_code_mv, the agreement at the model's own code, when the codes differ. The row still compares code by code with signs kept.

The tables below are from the first follower (50 uA branches).


Model bench, one `signoff sim` at each corner (run folders build/exp/model/CORNER). The transistor side is the extracted follower with every other block on its schematic, nominal.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| code_err_max_mv (limit 6) | 1.049 | 0.530 | 1.128 |
| monotonic | 1 | 1 | 1 |
| noise_uv (limit 150) | 103.4 | 88.9 | 121.9 |
| agree_mv (limit 1.5) | 0.044 | 0.064 | 0.028 |
| trim code, model and transistors | 16, 16 | 16, 16 | 16, 16 |
| offset before trim, model (mV) | +0.027 | +0.214 | +0.057 |
| offset before trim, transistors (mV) | -0.142 | -0.005 | -0.065 |
| nearest search decision to the threshold (mV) | 0.536 | 0.247 | 0.648 |
| trim step (mV) | 1.106 to 1.113 | 0.902 to 0.909 | 1.385 to 1.396 |
| C1, vin node, vin with the comparator enabled (pF) | 3.135, 3.125, 3.753 | 3.447, 3.420, 4.040 | 2.823, 2.827, 3.445 |
| k | 0.596 | 0.565 | 0.630 |
| G_p, G_n | -2.80, -2.26 | -2.65, -2.10 | -3.00, -2.41 |
| noise parts: follower, bias lines, line (uV) | 51.5, 88.4, 14.7 | 45.8, 75.1, 13.4 | 58.9, 105.5, 16.1 |
| CPU of the bench (s) | 93 | 93 | 96 |

The static errors of the two sides at tt, in mV:

| Code | 0 | 8 | 16 | 24 | 31 |
|---|---|---|---|---|---|
| model | +1.050 | +0.450 | -0.052 | -0.527 | -0.934 |
| transistors | +1.027 | +0.451 | -0.096 | -0.569 | -0.947 |

For comparison, the transistor noise bench reads 101.4, 87.1 and 119.7 uV in the last sign-off. A copy of the follower noise deck at tt with an AC source on vbp instead of the noise analysis gave k = 0.5966 and G_p = -2.812, against 0.596 and -2.805 in the model. Most of the CPU is the static sequence, about 60 to 70 s; the charge run takes about 18 s.

## What the model leaves out

- Mismatch. Every run is nominal.
- The comparator's own offset and kickback. The comparator bench at tt, run once without mismatch, put its systematic offset between -0.20 and +0.16 mV (its ramp moves 0.35 mV a cycle).
- The search's settling. On transistors each decision comes 1 us after its trial bit, before the bias lines have recovered, and fo - vin reads 0.2 to 0.3 mV below its settled value (tt, static and codes benches). The model decides on settled offsets. At VH 1.5 V and tt the model's crossing lies 0.11 mV from the threshold, and the model picks trim code 15 where the codes bench on transistors picks 16, so the model's errors at VH 1.5 V sit about one step lower than the transistors' (model -0.27 to -0.76 mV, codes bench +0.52 to +0.98 mV at codes 0, 1, 15, 16, 30 and 31). The vin levels of the two sides differ by 0.35 mV at most at those codes.
- Kicks at conversion speed. The transfer charges come from slow conversions, so what is left of one transfer's kick when the next transfer opens at 8 MHz is not carried. Transfer steps outside -0.175 to +0.6 V take the charge of the nearest measured step.
- The follower's internal poles in the bias-line gains, the follower's wiring capacitance other than between vin and a, and sampled kT/C noise. The line switch's noise is taken as 4kT R_switch.

## Planted fault

tests/faults/dac_c1_small.patch draws C1 at 1.5 pF (a 31.57 um square of cap_cmim, at the kit's 1.5 fF/um2 and 40 aF/um of edge). With the low-current follower C2 is 3.75 pF, so the fault's C1 is two fifths of C2 and the vin load; in the sign-off at commit 104b945 it failed model_codes at 53.5, 52.8 and 53.4 mV at tt, ss_cold and ff_hot. The figures that follow are from the first follower. The [[fault]] entry dac_c1_small expects model_codes to fail. One `signoff sim signoff/sabuf.toml model --corner tt` in a patched copy of the project (build/exp/model/faultcopy) read C1 1.507 pF, code_err_max_mv 41.9 and monotonic 0, with agree_mv 0.033 and both trim codes at 16. In the sign-off at commit 6a58f45 (`.ci/run` on a clean clone) the fault failed model_codes at all three corners, 41.2 to 42.6 mV, and the model bench on the clean design read 1.05, 0.53 and 1.13 mV, with agree_mv 0.044, 0.064 and 0.028 mV; those figures equal the runs above.

## Design failures

**Floating switch gates.** The first capacitance deck tied the DAC's switch gates to a node named 3.3, which SPICE takes as a node name, not a level. The gates floated, and vin read 1.8 to 6.9 pF with 150 uS of conductance. The decks now tie them to vdd and 0.

**C1 floating in the capacitance run.** With every DAC switch open, C1 followed vin through the leakage of its open switches and counted as part of vin's load. C1 is now held at VL by p1 in that run, and its own value comes from the charge balance of the transfers.

**vbp off at the operating point.** The bias block's vbp filter node carries no DC current, and the operating point left vbp 0.18 mV above its filter input, where a transient settles. That is about 0.2 mV of offset through Pa's current into M1. The bias run now sets rshunt=1e14, which puts vbp within 5 nV of its filter input. The other benches that take vbp from an operating point (trim, noise) were not changed here.

**Gate coupling read the wrong way.** PSP's charges are not reciprocal. M1's source current per volt on the gate is 6.5 pF, while its gate charge per volt on the source, which is what moves a floating vin, is 8.9 pF. With the first, k read 0.52 and G_p -2.44 at tt instead of 0.60 and -2.81.

**Bias lines taken as independent.** The first noise figure summed the vbp and vbn contributions as independent, with the coupling of the entry above, and read 162 uV at tt against 101 uV on transistors. The reference's own noise moves vbp and vbn together, and the follower cancels most of it. The bias noise run now probes G_p v_bp + G_n v_bn directly, and the model reads 103.4 uV.

**Pa's sweep too short.** At ff_hot node a falls to 1.98 V at code 0, below a sweep that started 1.6 V under vdd. The sweep now starts at 1.0 V.

**Kick not settled at the read.** 1.5 us after a 0.6 V transfer vin was still 0.44 mV from its limit, and the C1 values of the transfers spread by 10 fF. The reads are now extrapolated to their limit, and the spread is 1.5 fF.

**Error check too broad.** The log check took the static bench's title ('static error') for an ngspice error. Title lines are now skipped, and a missing vector counts as a failure.
