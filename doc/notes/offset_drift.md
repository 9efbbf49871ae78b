# Offset drift after calibration

The trim is searched once, at power-up, so the offset that it cancels must stay put over the temperature range. In the follower the mid-code offset is (Vsg1 - Vsg2) + (Vsg3 - Vsg4). Each pair is matched and carries equal currents at code 16, so what can move with temperature is the ratio of the currents: M1 carries Pa - M2, M2 carries Nc plus the trim's net current, M3 carries Po and M4 carries Nc. Pa and Po mirror the bias block's vbp diode, Nc its vbn diode.

## Cause

The first low-current follower drew Pa, Po and Nc with fingers of 14.9, 14.85 and 14.4 um, whose widths had been trimmed so that M1 and M2 carried equal currents at tt. The bias diodes that set vbp and vbn have 6 um fingers. A finger's current per um of width depends on the width, and that dependence changes with temperature, so each mirror ratio moved:

| Ratio, fixed drain voltages | -20 C | 27 C | 85 C | Move |
|---|---|---|---|---|
| Pa over the vbp diode | 3.2847 | 3.2880 | 3.2907 | +0.18% |
| Nc over the vbn diode | 2.4728 | 2.4648 | 2.4577 | -0.61% |
| Pa over Nc | 1.9927 | 2.0011 | 2.0088 | +0.81% |

These come from the bias block alone at tt, with Pa, Po and Nc at their mid-code drain voltages (a trial deck, not kept). Pa over Nc sets M1 against M2, and Po over Nc (+0.75%) sets M3 against M4, so the offset rose by 2.08 mV from -20 to 85 C at tt, 2.07 mV with ss and 2.20 mV with ff transistors (the model's follower built from its own block runs, model/blocks.py, at each temperature, code 16, vin at mid-scale, on the follower of commit 73e0b1c). The pair devices alone, swapped between the two temperatures at fixed currents, gave -0.66 mV of it at tt, and the sources +2.12 mV.

## Fix

Pa, Po and Nc are now built from whole fingers of the bias diodes: Pa ten fingers of 6 um by 4 um, Po five, Nc five of 6 um by 12 um. The mirrors then hold their ratio to within 0.1% over the range, and the pairs balance at code 16 without any width trimmed at one corner (M1 12.29 uA against M2 12.26 uA at tt).

| Mid-code offset move, -20 to 85 C | tt | ss | ff |
|---|---|---|---|
| fingers of 14.4 to 14.9 um (73e0b1c, schematic) | +2.08 mV | +2.07 mV | +2.20 mV |
| fingers of the bias diodes (973ac72, follower extracted) | +0.04 mV | +0.04 mV | +0.15 mV |

Both rows come from the same block runs by hand at 3.3 V (3.6 V with ff). The sign-off's own figure is the model bench's model_drift at every corner (drift.md).

The follower's layout changed with it: layout/follower.tcl draws Pa, Po and Nc with the new fingers. Nc and Po have an odd finger count, so their last column is a drain, and the ring ties only at column 0; tying both ends, as the script did for two fingers, shorted fo to vdd and c to vss on the first extraction. The follower is 7,213 um2 (signoff/core.toml), from 5,713 um2, and its tracking row reads 1.54 mV at tt.
