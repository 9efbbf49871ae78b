# Power-up cases

Each folder holds the two records (supplies together, dvdd lagging) that one test of tests/test_powerup.py writes before it runs scripts/powerup.py on them, so the tests rewrite these files on every run. The records are synthetic: phase gates with edges at known times, a garbled line, a missing column or a missing file.
