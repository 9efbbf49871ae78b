# Static bench operating point

The channel, static and codes benches share one body, benches/conversion.spice. Its supplies vdd and dvdd ramp from 0 V over the first 1 us, while VH and VL stand at their levels from the start. ngspice solves the operating point at time 0, so it solves the channel unpowered, with the references driving the DAC through their 1 kOhm resistors. The transient then powers the channel up, releases the reset and runs the calibration and the conversions. Every figure of these benches is read after calibration, more than 16 us after that start.

## What was seen

signoff noted that the static bench's operating point converged only through ngspice's transient fallback, so that a node may float or be unsettled. The runs at the three corners without mismatch converge directly. The deck that signoff wrote for each corner was then run alone in ngspice with the kit's mismatch sections, for the seeds 1 to 20 that the static rows use, and stopped 4 ns into the transient. Three of the 60 fell back, all at ss_cold:

| Corner | Seeds that fell back | ngspice's messages, in order |
|---|---|---|
| tt | none | |
| ss_cold | 1, 7, 13 | singular matrix at xchannel.xbias.timer; dynamic gmin stepping failed; true gmin stepping failed; source stepping failed; transient op finished |
| ff_hot | none | |

The state that the fallback finds is not the unpowered state of the other runs. In seed 1 at ss_cold it left the follower's node a at 0.36 V, node b at 0.32 V, fo at 0.25 V and the comparator's tail at 0.18 V, where every run that converges directly has them at 0 V.

## Cause

With both supplies at 0 V, the bias block's filter bypass timer is a 1.35 pF capacitor between the drains of two off transistors, timer_reset (gate on armed, at 0 V) and timer_charge (source and gate at 0 V), and the gates of the bypass inverter. Its only DC path is the leakage of those drains. At ss_cold (-20 C) with some mismatch draws that conductance is too small for the solver, the matrix is singular at the timer, and neither gmin stepping nor source stepping helps: stepping VH and VL leaves the timer just as isolated. The circuit itself is not at fault: the timer is meant to float while the supplies are down, and the reset transistor holds it once armed rises.

## Fix

You hold the timer at 0 V for the operating point only, with `.ic v(xchannel.xbias.timer)=0` in the conversion body. Without `uic`, ngspice keeps the node at that level while it solves the operating point and releases it when the transient starts. 0 V is where the timer stands in every run that converges directly, so the start state is the same as theirs. If the bias block renames the node, ngspice warns that the node does not exist and signoff voids the run, so the line cannot go stale unnoticed.

Options tried on the same three seeds before the fix was chosen:

| Option in the conversion body | Seeds 1, 7, 13 at ss_cold | Taken |
|---|---|---|
| `.option noopiter` | still fall back, dynamic gmin stepping fails first | no |
| `.option gminsteps=100` | still fall back, spice3 gmin stepping fails | no |
| `.option rshunt=1e12` | converge, seed 7 through dynamic gmin stepping | no: it loads every node for the whole run |
| `.ic v(xchannel.xbias.timer)=0` | converge directly | yes |

With the `.ic`, all 60 seeds converge directly at the three corners, and no run prints a warning.

## Runs and figures

All runs are at commit aef126b on the circuits as committed, one thread a run. The static runs after the fix have the `.ic` as their only uncommitted change; the channel run also has the uncommitted vin_kick_mv figure in its measurement script and three new rows of the project's own. The ss_cold seeds ran as `--samples 2` in one command. Times are wall-clock seconds from each run folder's deck to its log, and the second seed's from the first seed's log to its own.

| Run | Fix | err_max_mv | offset_raw_mv | offset_trim_mv | trim_code | Time |
|---|---|---|---|---|---|---|
| static, tt, no mismatch | before | 1.02733 | -0.142327 | -0.0958109 | 16 | 72 s |
| static, tt, no mismatch | after | 1.02733 | -0.142327 | -0.0958109 | 16 | 71 s |
| static, ss_cold, seed 1 (fell back before) | before | 1.40303 | 0.199517 | 0.284129 | 16 | 71 s |
| static, ss_cold, seed 1 | after | 1.39913 | 0.196589 | 0.28116 | 16 | 63 s |
| static, ss_cold, seed 2 | before | 1.80827 | -1.20039 | 0.692708 | 18 | 64 s |
| static, ss_cold, seed 2 | after | 1.80827 | -1.20039 | 0.692708 | 18 | 69 s |

cal_time_us reads 16.2529 in every run. The runs that converged directly before the fix give the same figures to six digits after it. The seed that fell back moves by 3 to 4 uV, the only difference between its two runs being that the follower's nodes now start at 0 V instead of a few hundred mV.

The channel bench at tt with the fix reads err_max_mv 0.440, rise_us 0.548, fall_us 0.507, ratio 0.5001, vin_shift_mv 2.17 and iq_ua 199.7, the figures of the last sign-off, in 59 s.
