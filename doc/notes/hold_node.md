# Hold node disturbed after the last transfer

## What was seen

In the channel bench at tt (schematic), the far end missed the DAC equation by up to 29.6 mV while the follower itself tracked vin within about 1 mV. vin had moved after the last transfer.

## Cause

After a transfer vin floats on the DAC capacitors, and M1's gate-source capacitance (near 8 pF) ties it to node a. With the gate floating, the charge on vin is fixed, so a change of M1's source-gate voltage moves vin by that voltage times Cgs over the hold capacitance, about four times with C2 alone at 2 pF. Two things change M1's current after a transfer:

- the line connection, which pulls fo and kicks back through M3, M4 and M2 to node a;
- the transfer itself, whose step on nodes a, b, c and fo couples through the drain capacitance of Pa, Po, Nc and the trim units onto vbp and vbn. The bias filters (near 350 kHz) let that kick decay over about 2 us. In one tt run a 0.295 V step on vin lifted vbp by 2.2 mV and vbn by 1.0 mV.

Whatever the kick is when p2 opens is stored. With C1 still attached the charge is not split, and vin returns to its settled level once the kick decays.

## Attempts

Each is one run of `signoff sim signoff/sabuf.toml channel --corner tt` on the schematic. vin_shift_mv is the hold_node_shift row of the project's own (at most 0.5 mV).

| Attempt | Change | vin_shift_mv | err_max_mv | ratio |
|---|---|---|---|---|
| 0 | drive rises as the last p2 falls (E22) | not measured | 7.88 | 0.5106 |
| 1 | drive one cycle later (E23), the trial decks of run_cost.md in place | 9.42 | 4.35 | 0.5075 |
| 2 | the fifth p2 stays on until the next start | 4.11 | 1.54 | 0.4989 |
| 3 | C1 and C2 raised from 2 to 3 pF, switches 1.5 times wider, C1 sized on the measured load | 2.81 | 0.84 | 0.4999 |

With the sign-off's simulator settings (reltol 1e-3 and a 100 pA current tolerance, run_cost.md) attempt 3 reads 2.55 mV at tt, 2.15 at ss_cold and 3.05 at ff_hot, with err_max_mv 0.47, 0.61 and 1.48.

Attempt 2 removed the stored error: what vin_shift_mv still reads is vin returning to its settled level while the transfer's kick on the bias lines decays, with C1 attached. The function error fell from 4.35 to 0.84 mV over the three attempts. Meeting 0.5 mV would need the kick, or Cgs over the 6 pF hold, about six times smaller: Pa's drain capacitance and the filter capacitance on vbp set the first, and M1's size is set by its gm/Id and channel length. The row stays in signoff/pending with its best figure.

With the follower drawn and extracted and C1 re-sized on the extracted load (doc/notes/layout.md), the sign-off in .ci/run at commit 5979f7e (and again at 381386d) reads 2.17 mV at tt, 1.82 at ss_cold and 2.57 at ff_hot, the function error 0.44 to 0.72 mV and dac_ratio 0.4990 to 0.5011. This was not a fourth attempt: nothing in the hold node changed but C1's size.

## Attempt 4: the low-current follower

The cause is M1's gate-source capacitance over vin's hold capacitance: with the first follower M1's gate was 9.2 pF of vin's 15.5 pF (coupling 0.60 in the model), so every move of node a after a transfer reached vin at 60%, and the line's connection kicked vin by 154 to 197 mV. The low-current follower removes the cause rather than the kick:

- M1 to M4 at 120 um by 4 um instead of 800 um by 4 um, and branches of 12 uA, so M1's gate is about 1.44 pF;
- C1 and C2 at 3.75 pF instead of 3 pF, so the coupling stays under 0.2 at ff_hot, where the bcs plates are smallest (with 3 pF the model read 0.215 there);
- 1 pF from node c to vss, which halves what M3's gate-source capacitance passes to node c, and so to node a, when fo jumps toward the line's old level (vin_kick_mv 70.7 mV at ff_hot without it, 44.7 mV with it, schematic, one channel run each).

The channel figure vin_kick_mv (scripts/post.py) is the largest move of vin from 10 ns before the line connects up to the read, over the channel's four conversions. The first conversion, onto a line at 0 V, was the largest (28.9 mV at tt) until the line was precharged after calibration; it now moves vin by 1.8 mV, and the rise from code 0 to 31 is the largest (14.8 mV at tt, channel bench at commit 3cdc84c).

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| hold_node_shift (vin_shift_mv) | 0.5 | 0.19 | 0.18 | 0.20 |
| vin_kick (vin_kick_mv) | 70 | 31.7 | 26.3 | 37.7 |
| hold_coupling (model coupling) | 0.2 | 0.159 | 0.143 | 0.180 |
| function error (mV) | 8 | 1.58 | 1.34 | 1.46 |

These are from the sign-off in .ci/run at commit 104b945, the follower extracted. hold_node_shift is met at every corner and at the four crossings (0.17 to 0.20 mV, crossings.md), and the row has left signoff/pending.
