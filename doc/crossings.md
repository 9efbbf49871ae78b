# Crossings

The sign-off judges three corners. The specification's ranges also allow crossings in which a block can fail where no sign-off corner looks: slow transistors when hot, with the passives at the other extreme (where Nc and Pa can leave saturation), and fast transistors at low supply. `make crossings` runs each block's shortest bench and the whole channel once, nominal (no mismatch), at each crossing below. It is configured in crossings/crossings.toml, which adds these corners to the sign-off configuration, and it is not part of CI.

| Crossing | Transistors | Temperature | vdd, dvdd | rppd, cap_cmim |
|---|---|---|---|---|
| ss_cold_typ | ss | -20 C | 3.3 V, 1.08 V | typical |
| ff_hot_low | ff | 85 C | 3.3 V, 1.08 V | typical |
| ss_hot_bcs | ss | 85 C | 3.3 V, 1.08 V | bcs |
| ff_cold_wcs | ff | -20 C | 3.6 V, 1.32 V | wcs |

## Results

Schematic, one `make crossings` run on the circuits of commit 0bac630. Limits are the specification's, or the project's own for the power-up, shifter, switch and hold-node rows.

| Figure | Limit | ss_cold_typ | ff_hot_low | ss_hot_bcs | ff_cold_wcs |
|---|---|---|---|---|---|
| channel err_max_mv | 8 | 0.67 | 0.96 | 1.14 | 0.36 |
| channel rise_us, fall_us | 2 | 0.55, 0.50 | 0.55, 0.52 | 0.53, 0.50 | 0.57, 0.51 |
| channel ratio | 0.496 to 0.504 | 0.4998 | 0.4990 | 0.4983 | 0.5000 |
| channel vin_shift_mv | 0.5 | 2.38, missed | 2.79, missed | 2.83, missed | 2.28, missed |
| channel iq_ua | 260 at tt only | 173.9 | 231.9 | 263.8 | 154.4 |
| trim step_mv | 0.5 to 1.5 | 0.941 to 0.948 | 1.328 to 1.338 | 1.457 to 1.468 | 0.857 to 0.862 |
| trim reach_down_mv, reach_up_mv | 12 | 15.1, 14.2 | 21.3, 20.0 | 23.4, 21.9 | 13.7, 12.9 |
| comparator offset_mv (one sample) | | 0.150 | 0.174 | 0.094 | 0.332 |
| startup settle_us, 1 us ramp (1 ms reads 0) | 3 | 1.45 | 1.10 | 1.22 | 2.74 |
| powerup overlap_ns, switch_on_ns, both ramps | 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| level_shift delay_ns (rise, fall) | 5 | 3.72, 1.02 | 3.19, 0.76 | 4.67, 1.23 | 1.78, 0.44 |
| level_shift idle_na | 200 | 95 | 76 | 63 | 125 |
| switch ron_max_ohm | 500 | 229 | 207 | 302 | 116 |
| switch leak_pa | 1000 | 0.003 | 13.0 | 4.1 | 2.0 |

No block stopped working at a crossing. The channel's function error stays under 1.2 mV, so Nc and Pa keep their saturation at ss_hot_bcs, the case of the design review's DR8. The only missed figure is vin_shift_mv, which misses at every corner and stands in signoff/pending (hold_node.md). The quiescent current exceeds 260 uA at ss_hot_bcs, where the weak-inversion reference's current rises with temperature and falls with rppd, but the specification sets that limit at 3.3 V and typical only.

Three figures come close to their limits and are the first to watch after any change: the bias start-up at ff_cold_wcs (2.74 us against 3 us, the vbp filter with wcs rppd and cmim), the trim reach up at ff_cold_wcs (12.9 mV against 12 mV) and the level shifter's rise delay at ss_hot_bcs (4.67 ns against 5 ns).
