# Post-processing cases

static_glitch.dat is written by write_cases.py in this folder (`build/venv/bin/python tests/cases/post/write_cases.py`) from the synthetic record of tests/test_post.py. It is a static bench record whose half line glitches during the supply ramp before rst_n is released, so the offset before trim must be read from the search after the release (4 mV in this record).
