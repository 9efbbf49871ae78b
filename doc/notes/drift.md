# Offset drift after calibration

The trim is searched once, at power-up, at whatever temperature the panel has then. The channel must keep its static error when it later converts at the other end of the -20 to 85 C range with that code still in the trim's inputs. Two runs show it: the model's drift row at every corner, which is part of the sign-off, and a two-temperature transient of the whole channel with mismatch samples, which is a make target outside CI. offset_drift.md gives the drift's cause and the follower's fix.

## Model figure

The model bench (model.md) calibrates at the corner's own temperature and then builds the follower again at -20 C and at 85 C from the same block runs (bias levels, pair devices, sources and trim groups), each in a copy of the corner's header with its one .temp line rewritten. It prints the offset at the mid-scale level that the calibration loads (VH 1.9 V) with the trim held at the code found at the corner's temperature:

| Figure | Meaning |
|---|---|
| drift_mv | \|offset(85 C) - offset(-20 C)\| at the held code, judged by model_drift (at most 1.05 mV, 10 uV/K over the range) |
| drift_signed_mv, drift_uv_per_k | the same move with its sign, and over the 105 K |
| drift_offset_cold_mv, drift_offset_hot_mv | the offset at the held code at each end |
| drift_raw_cold_mv, drift_raw_hot_mv | the offset at code 16 at each end |
| drift_code_held, drift_code_cold, drift_code_hot | the held code, and the code that the search finds at each end |

The drift runs add about 4 s of CPU to each model run, so about 25 s to a sign-off, which runs the model bench at three corners and again under dac_c1_small.

## Two-temperature transient

`make drift` runs the bench drift of crossings/drift.toml at tt and ss_cold, 10 mismatch samples each, one sample at a time. scripts/drift.py runs four static sequences of a sample from the header and cell netlist that signoff gives it, all with the same seed, so the mismatch is the same in each:

| Deck | Temperature | Trim |
|---|---|---|
| benches/static.spice | -20 C | its own calibration |
| benches/static.spice | 85 C | its own calibration |
| benches/static_held.spice | -20 C | held at the code found at 85 C |
| benches/static_held.spice | 85 C | held at the code found at -20 C |

The two static decks run side by side, then the two held decks. Each deck is benches/static.spice's sequence (calibration at 2 MHz, codes 0, 8, 16, 24 and 31 at 8 MHz, VL 1.3 V, VH 1.9 V), read with scripts/post.py's static figures. In static_held.spice (body benches/held_conversion.spice) the controller and channel_analog are instantiated apart. The controller still calibrates and sequences, but the five trim lines and their complements come from the parameter held_code through the controller's own output flop model (controller_flops), and the record's trim columns are those held lines. The script fails a sample whose held run reads another code than the one it was given.

Each sample prints, and writes to drift_figures.txt in its run folder:

| Figure | Meaning |
|---|---|
| code_cold, code_hot | the code found at -20 C and at 85 C |
| err_cold_mv, err_hot_mv | static error (largest \|far - vin\| over the five codes) at each end, calibrated there |
| err_cold_held_mv, err_hot_held_mv | static error at each end with the other end's code held |
| err_held_max_mv | the larger of those two (rows drift_static_error, 8 mV, and drift_static_aim, 2 mV, stretch) |
| raw_cold_mv, raw_hot_mv, raw_drift_mv | offset before trim at each end, and hot minus cold |
| gain_cold_mv, gain_hot_mv, gain_cold_held_mv, gain_hot_held_mv, gain_max_mv | error at code 31 minus code 0 in each run, and the largest magnitude (row drift_gain_aim, 1 mV, stretch) |

`scripts/drift.py summary FOLDER --samples N` then prints the worst of each figure over the corner's samples. It fails unless it finds exactly N readable records. The logs are build/drift/CORNER.log and build/drift/CORNER-summary.log. `make drift DRIFT_SAMPLES=0 DRIFT_CORNERS=tt` runs one corner without mismatch.

The held deck was checked against the static deck with `signoff sim crossings/drift.toml drift_check --corner tt -j 1`, which calibrates at the corner's own temperature and then holds the code found. At commit 1cd01b0, without mismatch, both found code 16 and read a static error of 1.361 mV, the five errors within 1.2 nV of each other (at commit 714e731, code 17 and 2.052 mV, within 2.9 nV).

## Results

Commit 1cd01b0, the follower with Pa, Po and Nc built from the bias diodes' fingers. The follower, DAC, trim DAC and comparator are extracted and the other blocks are schematics. The model runs are nominal; the transient is the worst over 10 mismatch samples (seeds 1 to 10) at each corner.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| model drift_mv (model_drift, at most 1.05 mV) | 0.042 | 0.039 | 0.148 |
| model offset at the held code, -20 C and 85 C (mV) | -0.125, -0.083 | -0.040, -0.001 | +0.102, +0.250 |
| model codes held, found at -20 C, found at 85 C | 16, 16, 16 | 16, 16, 16 | 16, 16, 16 |
| transistors, codes found at -20 C | 14 to 18 | 14 to 18 | not run |
| transistors, codes found at 85 C | 14 to 18 | 14 to 18 | not run |
| transistors, samples whose two codes differ | 0 of 10 | 1 of 10 (17 and 18) | not run |
| transistors, static error calibrated at the same end (mV) | 2.34 at -20 C, 2.49 at 85 C | 2.53, 2.71 | not run |
| transistors, static error calibrated at the other end (mV) | 2.34 at -20 C, 2.49 at 85 C | 2.53, 2.71 | not run |
| transistors, offset before trim, range over the samples (mV) | -1.91 to +2.66 at -20 C, -1.94 to +3.03 at 85 C | -1.89 to +2.67, -1.89 to +3.04 | not run |
| transistors, raw_drift_mv, range | -0.15 to +0.36 | -0.14 to +0.37 | not run |
| transistors, gain error, largest (mV) | -2.57 at -20 C, -3.02 at 85 C | -2.72, -3.20 | not run |

Every sample meets the specification's 8 mV at both ends, whichever end calibrated it. In the one sample whose codes differ (ss_cold, seed 10) the static error reads 1.68 mV at -20 C calibrated there and 2.22 mV with the 85 C code, and 2.26 mV at 85 C calibrated there and 2.07 mV with the -20 C code. The project's aims are missed: the static error is over 2 mV in 5 of 10 samples at tt and 7 of 10 at ss_cold, and the gain error is 2.9 to 3.2 mV against 1 mV in every sample. The gain error sets the static error's floor whatever the calibration temperature (gain_error.md).

On transistors the raw offset moves by -0.15 to +0.37 mV from -20 to 85 C, the largest moves in the three samples with the largest positive offset (+1.9 to +2.7 mV, moving by +0.15 to +0.37 mV). That part comes from mismatch, which the nominal model does not carry. It stays under half a trim step in every sample.

The whole `make drift` took 47 min on 8 cores shared with other work and 92 CPU-minutes, about 4.6 CPU-minutes a sample.

## Before the follower's change

At commit 714e731 (the follower of commit 73e0b1c, its mirrors of 14.4 to 14.9 um fingers) the model bench read drift_mv 2.08 mV at tt (-1.354 mV at -20 C and +0.725 mV at 85 C, code 16 held, codes 17 and 15 found), and model_drift failed. One `make drift DRIFT_SAMPLES=0 DRIFT_CORNERS=tt` run on transistors without mismatch found codes 17 at -20 C and 15 at 85 C, with the raw offset moving from -1.40 to +0.67 mV (+2.08 mV, as the model). The static error read 1.33 mV at -20 C and 1.75 mV at 85 C calibrated there, and 3.68 mV at -20 C and 3.33 mV at 85 C with the other end's code.
