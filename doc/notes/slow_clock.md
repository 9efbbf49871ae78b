# Slowest conversion clock

The sabuf datasheet (Ports) allows a conversion clock of 2 to 10 MHz. The line settles from E21, the start of the fifth transfer phase, and the line switch closes at E23, two cycles later: 250 ns at 8 MHz, where every channel bench runs, and 1 us at 2 MHz. At 2 MHz half of the 2 us settling budget has gone before the line is connected, so you show the channel settling once at that clock.

## Running it

`make slow-clock` writes the stimulus of the plan channel_2mhz into benches/stimulus and runs the deck benches/channel_2mhz.spice once at tt, without mismatch, through crossings/slow_clock.toml. That configuration adds the bench and three rows at tt to the sign-off configuration. It is not part of CI. The log is build/slow_clock/channel_2mhz-tt.log and the run folder build/slow_clock/run.

| Plan | Conversion clock | Line connects after E21 | Read after E21 | Codes | Stop |
|---|---|---|---|---|---|
| channel | 8 MHz | 250 ns | 3 us | 0, 31, 0, 16 | 44.26 us |
| channel_2mhz | 2 MHz | 1 us | 3 us | 0, 31, 0, 16 | 104.45 us |

Both plans calibrate at 2 MHz, keep the clock running through the read windows and give each conversion a slot of 46 cycles. The settling time is counted from each fifth p2 to the last time the far end leaves the 6 mV band before the read, as in the channel bench.

## Result

`make slow-clock` at tt, then `signoff sim crossings/slow_clock.toml channel_2mhz --corner ss_cold,ff_hot --samples 0` once, both at commit 194b575, with the low-current follower extracted and every other block from its schematic.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| rise_us | 2 | 1.657 | 1.791 | 1.545 |
| fall_us | 2 | 1.324 | 1.330 | 1.316 |
| err_max_mv | 8 | 1.80 | 1.48 | 1.66 |
| vin_kick_mv | 70 | 31.8 | 26.3 | 37.7 |
| vin_shift_mv | 0.5 | 0.13 | 0.14 | 0.12 |

The 12 uA branch slews the line at about 1.2 V/us, so the rise takes about 0.8 us after the line connects, and at 2 MHz the line connects 1 us after the fifth p2. The rise at ss_cold is the closest to the limit, 0.21 us inside it. The datasheet's clock range of 2 to 10 MHz stands.

With the first follower (50 uA branches, commit aef126b), one run at tt read rise_us 1.307, fall_us 1.265 and err_max_mv 1.86: its line settled about 0.3 us after connecting.
