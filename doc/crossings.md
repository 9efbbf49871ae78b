# Crossings

The sign-off judges three corners. The specification's ranges also allow crossings in which a block can fail where no sign-off corner looks: slow transistors when hot, with the passives at the other extreme (where Nc and Pa can leave saturation), and fast transistors at low supply. `make crossings` runs each block's shortest bench and the whole channel once, nominal (no mismatch), at each crossing below. It is configured in crossings/crossings.toml, which adds these corners to the sign-off configuration, and it is not part of CI.

| Crossing | Transistors | Temperature | vdd, dvdd | rppd, cap_cmim |
|---|---|---|---|---|
| ss_cold_typ | ss | -20 C | 3.3 V, 1.08 V | typical |
| ff_hot_low | ff | 85 C | 3.3 V, 1.08 V | typical |
| ss_hot_bcs | ss | 85 C | 3.3 V, 1.08 V | bcs |
| ff_cold_wcs | ff | -20 C | 3.6 V, 1.32 V | wcs |

## Results

One `make crossings` run on the circuits of commit 194b575, the low-current follower extracted (its merged netlist, as in the sign-off) and every other block from its schematic. Limits are the specification's, or the project's own for the power-up, shifter, switch, hold-node and low-current rows.

| Figure | Limit | ss_cold_typ | ff_hot_low | ss_hot_bcs | ff_cold_wcs |
|---|---|---|---|---|---|
| channel err_max_mv | 8 | 1.53 | 1.47 | 1.86 | 1.25 |
| channel rise_us, fall_us | 2 | 0.98, 0.58 | 0.85, 0.58 | 0.81, 0.59 | 1.04, 0.57 |
| channel ratio | 0.496 to 0.504 | 0.5001 | 0.5001 | 0.5000 | 0.5000 |
| channel vin_shift_mv | 0.5 | 0.17 | 0.20 | 0.20 | 0.18 |
| channel vin_kick_mv | 70 | 29.2 | 34.6 | 36.6 | 27.0 |
| channel iq_ua | 260, and 60 at tt only | 49.0 | 63.6 | 73.0 | 43.2 |
| trim step_mv | 0.5 to 1.5 | 1.268 to 1.277 | 1.027 to 1.030 | 1.282 to 1.288 | 1.038 to 1.043 |
| trim reach_down_mv, reach_up_mv | 12 | 20.3, 19.1 | 16.4, 15.4 | 20.5, 19.3 | 16.6, 15.6 |
| comparator offset_mv (one sample) | | 0.227 | 0.269 | 0.173 | 0.116 |
| startup settle_us, 1 us ramp (1 ms reads 0) | 3 | 1.81 | 1.43 | 1.36 | 1.81 |
| powerup overlap_ns, switch_on_ns, both ramps | 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| level_shift delay_ns (rise, fall) | 5 | 3.72, 1.02 | 3.19, 0.76 | 4.67, 1.23 | 1.78, 0.44 |
| level_shift idle_na | 200 | 95 | 76 | 63 | 125 |
| switch ron_max_ohm | 500 | 229 | 207 | 302 | 116 |
| switch leak_pa | 1000 | 0.003 | 13.0 | 4.1 | 2.0 |

No block stopped working at a crossing, and every row of the specification is met at each. The channel's function error stays under 1.9 mV, so Nc and Pa keep their saturation at ss_hot_bcs, the case of the design review's DR8. `make crossings` exits non-zero because it judges every row at every crossing: the quiescent current is over the low-current follower's 60 uA at ff_hot_low (63.6 uA) and ss_hot_bcs (73.0 uA), where the weak-inversion reference's current rises with temperature and falls with rppd, but that row, like the specification's 260 uA, is set at tt only; and the stretch row of 1 us on the rise is missed at ff_cold_wcs (1.04 us).

The trim step stays within 1.03 to 1.29 mV, and its largest over its smallest is 1.25 over the four crossings and the three corners together (trim.md). Figures that come closest to their limits are the level shifter's rise delay at ss_hot_bcs (4.67 ns against 5 ns), unchanged since these blocks were not changed, and the rise at ff_cold_wcs (1.04 us against 2 us).

With the first follower (commit 0bac630, schematic) the same run read a vin_shift_mv of 2.28 to 2.83 mV (missed at every crossing), quiescent currents of 154 to 264 uA, trim steps of 0.857 to 1.468 mV with a reach up of 12.9 mV at ff_cold_wcs, and a bias start-up of 2.74 us at ff_cold_wcs.
