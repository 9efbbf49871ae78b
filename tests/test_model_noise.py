# Output noise model tests

import numpy as np
import pytest

from model.follower import Follower, Source
from model.noise import BOLTZMANN, NoiseError, SmallSignal, far_end_spectrum, power_law_integral
from test_model_follower import BIAS, DRAIN, UNIT, diode, pair, source, trim

GRID = np.logspace(3, 7, 81)
PA_GATE, PO_GATE, NC_GATE, UNIT_GATE = -6e-4, -2.7e-4, 3e-4, 2.5e-6


def test_flat_density_integrates_to_its_band():
    assert power_law_integral(GRID, np.full(len(GRID), 4e-16)) == pytest.approx(4e-16 * (1e7 - 1e3), rel=1e-9)


def test_flicker_density_integrates_to_a_logarithm():
    assert power_law_integral(GRID, 1e-12 / GRID) == pytest.approx(1e-12 * np.log(1e4), rel=1e-9)


def test_rising_density_integrates_exactly():
    assert power_law_integral(GRID, 1e-30 * GRID ** 2) == pytest.approx(1e-30 * (1e21 - 1e9) / 3, rel=1e-9)


@pytest.mark.parametrize("frequency, density", [(GRID[::-1], np.ones(81)), (GRID, np.zeros(81)),
                                                (GRID, np.full(81, np.nan)), (GRID[:1], np.ones(1))])
def test_garbled_spectrum_fails(frequency, density):
    with pytest.raises(NoiseError):
        power_law_integral(frequency, density)


def gated_follower():
    return Follower(pair(), diode(), pair(), diode(), source(2 * BIAS + 30 * UNIT, gate=PA_GATE),
                    source(BIAS, gate=PO_GATE), source(BIAS, gate=NC_GATE), trim(gate=UNIT_GATE))


def test_gains_of_ideal_sources():
    model = gated_follower()
    point = model.solve(1.6, 16)
    signal = SmallSignal.at(model, point)
    unit_gate = 15 * UNIT_GATE
    for coupling in (0.0, 0.6):
        gains = signal.gains(coupling)["fo"]
        gm1 = signal.gm1 * (1 - coupling)
        assert gains["vbp"] == pytest.approx(PA_GATE / gm1 + PO_GATE / signal.gm3, rel=1e-4)
        sunk = NC_GATE + unit_gate
        assert gains["vbn"] == pytest.approx(-sunk / gm1 - sunk / signal.g2 - NC_GATE / signal.g4, rel=1e-4)
        assert gains["fo_current"] == pytest.approx(1 / signal.gm3, rel=1e-4)
    assert signal.gains(0.0)["fo"]["vin"] == pytest.approx(1.0, abs=1e-6)


def shifted(item, step):
    voltage = DRAIN
    current = np.array([item.current(v) + step * item.transconductance(v) for v in voltage])
    return Source(voltage, current, current, 1e-3)


def test_held_gain_matches_the_dc_model():
    model = gated_follower()
    step = 1e-4
    moved = Follower(model.m1, model.m2, model.m3, model.m4, shifted(model.pa, step), shifted(model.po, step),
                     model.nc, model.trim)
    change = (moved.offset(1.6, 16) - model.offset(1.6, 16)) / step
    gains = SmallSignal.at(model, model.solve(1.6, 16)).gains(0.0)["fo"]
    assert change == pytest.approx(gains["vbp"], rel=1e-3)


def test_far_end_of_flat_spectra_through_the_line():
    follower, bias, out_ohm, switch_ohm = 4e-16, 9e-16, 1700.0, 170.0
    line_ohm, line_farad, temperature = 3e3, 10e-12, 27.0
    frequency, total, parts = far_end_spectrum((GRID, np.full(81, follower)), (GRID, np.full(81, bias)), out_ohm,
                                               switch_ohm, line_ohm, line_farad, temperature)
    thermal = 4 * BOLTZMANN * 300.15 * (line_ohm + switch_ohm)
    pole = 1 / (2 * np.pi * line_farad * (out_ohm + switch_ohm + line_ohm))
    band = pole * (np.arctan(1e7 / pole) - np.arctan(1e3 / pole))
    assert power_law_integral(frequency, total) == pytest.approx((follower + bias + thermal) * band, rel=2e-3)
    assert power_law_integral(frequency, parts["bias"]) == pytest.approx(bias * band, rel=2e-3)
    assert set(parts) == {"follower", "bias", "line"}


def test_spectra_on_different_grids_fail():
    with pytest.raises(NoiseError):
        far_end_spectrum((GRID, np.ones(81)), (GRID[:-1], np.ones(80)), 1e3, 1e2, 3e3, 1e-11, 27.0)
