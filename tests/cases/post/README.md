# Post-processing cases

Both records are written by write_cases.py in this folder (`build/venv/bin/python tests/cases/post/write_cases.py`) from the synthetic record of tests/test_post.py. Don't edit them by hand.

| Record | Bench | What it holds |
|---|---|---|
| static_glitch.dat | static | the half line glitches during the supply ramp before rst_n is released, so the offset before trim must be read from the search after the release (4 mV) |
| channel_kick.dat | channel | the hold node is kicked 12 mV up after the first line connection and 45 mV down after the second, back before each read, so vin_kick_mv is 45 and vin_shift_mv 0 |
