# Share bench cases

tests/test_share.py writes each record here before it runs scripts/share.py on it, so the tests rewrite these files on every run. The records are synthetic, in the layout of the share bench's wave.dat, with every edge at a known time on the schedule of the plan share: the lines settle exponentially from a known level with a known time constant, and the supply current is constant in each mode.

| Record | What it holds | Expected |
|---|---|---|
| known.dat | left line tau 100 ns, right 150 ns, errors of 1 mV with the mode off and up to 2.5 mV with it on, 55 and 110 uA | every figure at its computed value, overlap 0 |
| overlap.dat | the left share phase of conversion 7 stays on 40 ns past the rise of drive | overlap_ns 41.52 |
| mode_off_phase.dat | a right share phase in conversion 3, whose mode is off | fails |
| missing_column.dat | ivdd_right renamed, first 20 rows | fails |
| garbled.dat | a time value that is not a number, first 20 rows | fails |
