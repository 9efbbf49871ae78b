# Bias unit width

The bias block sets one current density on each line, and every source and sink in the channel is sized on it.

| Line | Density | Devices sized on it |
|---|---|---|
| vbp | 2.4 um of width per uA at L of 4 um (sg13_hv_pmos) | Pa (59.6 um, 2I), Po (29.7 um, I), the source diode (18 um, 7.5 uA) |
| vbn | 2.4 um of width per uA at L of 12 um (sg13_hv_nmos) | Nc (28.8 um, I), the trim generator's sink (2.4 um, 1 uA), the comparator tail (24 um, 10 uA), the sink diode (12 um, 5 uA) |

The low-current follower kept these densities and scaled the widths, so the inversion level, and with it every Vdsat and headroom figure, is the same as in the first follower. The first follower was sized for a PMOS unit of 8 um by 4 um per 10 uA before the bias block's 24 um unit was found, and ran Pa and Po at a third of their planned current until they were resized.

The reference's core runs at 1.25 uA a half, a quarter of the first follower's. Its sink and source branches run at 5 and 7.5 uA rather than a quarter of the first 15 uA, because at 3.75 uA they could not charge the filter plates and the load gates within the filter bypass at start-up: bias_startup read 4.1 to 5.1 us against 3 us (schematic, `signoff sim signoff/sabuf.toml startup --corner tt,ss_cold --at tramp=1u`). With 5 and 7.5 uA, one plate on vbn instead of two and bypass switches of minimum size, it reads 2.1 us at ss_cold. Feeding the source branch from the core's pair instead of the sink diode was tried as well: it started fast, but the core's noise then reached vbp and vbn by different paths and no longer cancelled in the follower, and the output noise rose from 100 to 176 uV at tt.
