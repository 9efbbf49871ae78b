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

One run at commit aef126b on the circuits as committed, with this bench, its plan and the conversion body's operating-point `.ic` as uncommitted changes (114 s, deck to log).

| Figure | Limit | 2 MHz, tt | 8 MHz, tt |
|---|---|---|---|
| rise_us | 2 | 1.307 | 0.548 |
| fall_us | 2 | 1.265 | 0.507 |
| err_max_mv | 8 | 1.86 | 0.44 |
| vin_shift_mv | | 1.36 | 2.17 |
| vin_kick_mv | | 177.0 | 177.0 |
| iq_ua | | 199.7 | 199.7 |

The line settles about 0.3 us after it is connected at either clock (0.31 and 0.30 us on the rise), so the 2 MHz clock adds the 0.75 us of the later connection and little else. The largest error comes at code 31, -1.86 mV against -0.35 mV at 8 MHz; the other codes read within 0.7 mV.
