# Hold node disturbed at the line connection

## What was seen

In the channel bench at tt (schematic), the far end missed the DAC equation by up to 29.6 mV while the follower itself tracked vin within about 1 mV. vin had moved after the last transfer.

## Cause

M1 has about 10 pF from gate to source against the 2 pF of C2. When drive rose together with the fifth p2, the line pulled fo, and the kick passed back through M3, M4 and M2 to node a and from there through M1 onto vin while C1 was still connected. p2 then opened during the disturbance, so the disturbed charge stayed on C2.

## Fix

drive now rises one clock edge later (E22), as the last p2 falls. The channel bench at tt then read 7.88 mV worst (codes 0, 31, 0, 16: -0.21, +7.88, -1.30, +6.22 mV). vin still moves by a few mV, because drive and the falling p2 share one edge and the line connects a few ns before p2 opens. Raising drive one cycle after p2 falls removes that race and is the next attempt.
