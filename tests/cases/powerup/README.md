# Power-up cases

Each folder holds the two records (supplies together, dvdd lagging) that one test of tests/test_powerup.py writes before it runs scripts/powerup.py on them, so the tests rewrite these files on every run. The records are synthetic: phase, line switch and share switch gates with edges at known times, a garbled line, a missing column, records without the share switch's columns, or a missing file.
