# Follower DC model tests

import numpy as np
import pytest
from scipy.optimize import brentq

from model.follower import Diode, Follower, ModelError, PairDevice, Source, TrimDac, gain_parts

K = 5e-4
VT = 0.6
BIAS = 50e-6
UNIT = 0.42e-6
VSG = np.arange(0.70, 1.60001, 0.002)
VSD = np.arange(0.2, 3.60001, 0.1)
DRAIN = np.arange(0.0, 3.50001, 0.01)


def square(vsg, vsd=0.0, slope=0.0):
    return K * (vsg - VT) ** 2 * (1 + slope * vsd)


def pair(slope=0.0):
    grid = square(VSG[np.newaxis, :], VSD[:, np.newaxis], slope)
    return PairDevice(VSD, VSG, grid, name="pair")


def diode():
    return Diode(VSG, square(VSG), name="diode")


def source(level, conductance=0.0, gate=0.0, centre=2.5):
    current = level - conductance * (DRAIN - centre)
    return Source(DRAIN, current, current + gate * 1e-3, 1e-3, name="source")


def trim(gate=0.0):
    groups = {str(bit): source(2 ** bit * UNIT, gate=gate * 2 ** bit) for bit in range(5)}
    groups["half"] = source(0.5 * UNIT, gate=0.5 * gate)
    return TrimDac(groups)


def follower(m1_slope=0.0, pa_conductance=0.0):
    return Follower(pair(m1_slope), diode(), pair(), diode(), source(2 * BIAS + 30 * UNIT, pa_conductance),
                    source(BIAS), source(BIAS), trim())


def vsg_of(current):
    return VT + np.sqrt(current / K)


def test_table_interpolates_back_off_grid():
    device = pair(0.05)
    for vsg, vsd in [(0.9213, 2.437), (1.1017, 1.063), (0.8001, 3.31)]:
        assert device.current(vsg, vsd) == pytest.approx(square(vsg, vsd, 0.05), rel=1e-6)
        assert device.vsg(square(vsg, vsd, 0.05), vsd) == pytest.approx(vsg, abs=1e-7)


def test_conductances_match_the_square_law():
    gm, gds = pair(0.05).conductances(0.95, 2.5)
    assert gm == pytest.approx(2 * K * 0.35 * (1 + 0.05 * 2.5), rel=1e-4)
    assert gds == pytest.approx(K * 0.35 ** 2 * 0.05, rel=1e-3)


def test_diode_interpolates_back():
    assert diode().vsg(BIAS) == pytest.approx(vsg_of(BIAS), abs=1e-7)
    assert diode().conductance(1.0) == pytest.approx(2 * K * 0.4, rel=1e-4)


def test_source_slopes():
    sink = source(BIAS, conductance=2e-7, gate=3e-4)
    assert sink.conductance(1.0) == pytest.approx(-2e-7, rel=1e-6)
    assert sink.transconductance(1.0) == pytest.approx(3e-4, rel=1e-6)
    assert sink.current(2.0) == pytest.approx(BIAS + 1e-7, rel=1e-9)


def test_source_without_a_gate_shift_has_no_transconductance():
    current = BIAS + 0 * DRAIN
    sink = Source(DRAIN, current, None, 1e-3, name="sink")
    assert sink.current(1.0) == pytest.approx(BIAS)
    with pytest.raises(ModelError, match="gate shift"):
        sink.transconductance(1.0)


def test_point_outside_a_sweep_fails():
    with pytest.raises(ModelError):
        pair().current(1.7, 2.0)
    with pytest.raises(ModelError):
        source(BIAS).current(3.6)


def test_non_positive_sweep_fails():
    with pytest.raises(ModelError):
        Diode(VSG, square(VSG) - square(0.8))


@pytest.mark.parametrize("code, half, groups", [(16, False, ["0", "1", "2", "3"]), (0, False, ["0", "1", "2", "3", "4"]),
                                                (31, True, ["half"]), (21, False, ["1", "3"])])
def test_trim_groups_sink_while_their_bit_is_low(code, half, groups):
    sinks = trim()
    assert sinks.active(code, half) == groups
    assert sinks.current(code, half, 1.6) == pytest.approx(((31 - code) + (0.5 if half else 0)) * UNIT)


def test_balance_base_adds_to_every_code():
    sinks = trim()
    sinks.base = source(-15 * UNIT, conductance=2e-9, centre=1.6)
    assert sinks.current(16, False, 1.6) == pytest.approx(0.0, abs=1e-12)
    assert sinks.current(31, False, 1.6) == pytest.approx(-15 * UNIT, abs=1e-12)
    assert sinks.current(0, True, 1.6) == pytest.approx(16.5 * UNIT, abs=1e-12)
    assert sinks.conductance(16, False, 1.6) == pytest.approx(2e-9 * -1)


def test_balance_source_centres_the_trim():
    # Pa at 2I with 15 units returned to node b: M1 carries I + (k - 16) units and M2 I + (16 - k) units
    balanced = Follower(pair(), diode(), pair(), diode(), source(2 * BIAS), source(BIAS), source(BIAS),
                        TrimDac(trim().groups, source(-15 * UNIT)))
    for code in (0, 9, 16, 31):
        expected = vsg_of(BIAS + (code - 16) * UNIT) - vsg_of(BIAS + (16 - code) * UNIT)
        assert balanced.offset(1.6, code) == pytest.approx(expected, abs=1e-8)


def test_equal_pairs_give_zero_offset_at_mid_code():
    model = follower()
    for vin in (1.3, 1.6, 1.9):
        assert model.offset(vin, 16) == pytest.approx(0.0, abs=1e-8)


def test_code_moves_one_unit_from_m2_to_m1():
    model = follower()
    expected = vsg_of(BIAS + 16 * UNIT) - vsg_of(BIAS + 14 * UNIT)
    assert model.offset(1.6, 17) == pytest.approx(expected, abs=1e-8)
    expected_half = vsg_of(BIAS + 15.5 * UNIT) - vsg_of(BIAS + 14.5 * UNIT)
    assert model.offset(1.6, 16, half=True) == pytest.approx(-expected_half, abs=1e-8)


def test_offsets_rise_with_the_code():
    offsets = follower().trim_offsets(1.6)
    assert np.all(np.diff(offsets) > 0)


def m1_with_length_modulation(vin, slope, current):
    """Vsg of M1 at its own Vsd, which is vin + Vsg since its drain is on vss."""
    return brentq(lambda v: square(v, vin + v, slope) - current, 0.7, 1.6, xtol=1e-13)


def test_known_length_modulation_gives_a_known_slope():
    slope = 0.05
    model = follower(m1_slope=slope)
    current = BIAS + 15 * UNIT
    for vin in (1.3, 1.9):
        expected = m1_with_length_modulation(vin, slope, current) - vsg_of(current)
        assert model.offset(vin, 16) == pytest.approx(expected, abs=1e-7)
    tracking = model.offset(1.9, 16) - model.offset(1.3, 16)
    assert tracking < -1e-3


def test_known_source_conductance_gives_a_known_slope():
    conductance = 1e-6
    model = follower(pa_conductance=conductance)
    second = BIAS + 15 * UNIT

    def expected(vin):
        def balance(vsg):
            pa = 2 * BIAS + 30 * UNIT - conductance * (vin + vsg - 2.5)
            return square(vsg) - (pa - second)
        return brentq(balance, 0.7, 1.6, xtol=1e-13) - vsg_of(second)

    for vin in (1.3, 1.9):
        assert model.offset(vin, 16) == pytest.approx(expected(vin), abs=1e-7)
    assert model.offset(1.9, 16) < model.offset(1.3, 16)


def test_gain_error_is_all_pa_when_only_pa_has_conductance():
    print("follower: gain error of a Pa with output conductance, every other device ideal")
    model = follower(pa_conductance=2e-7)
    total, parts = gain_parts(model, 1.3, 1.88, 16)
    # Pa loses 0.58 V x 0.2 uS from M1, which the first stage sees as Vsg1 falling by that over gm.
    point = model.solve(1.59, 16)
    gm = 2 * np.sqrt(K * point.currents["M1"])
    assert total == pytest.approx(-0.58 * 2e-7 / gm, rel=0.05)
    assert parts["pa"] == pytest.approx(total, rel=1e-3)
    for name in ("nc", "po", "trim", "m1", "m3"):
        assert abs(parts[name]) < 1e-3 * abs(total), name


def test_gain_error_parts_follow_their_device_in_either_order():
    print("follower: M1's slope against Pa's conductance, the larger part each way round")
    small, large = 2e-8, 2e-7
    for pa_conductance, m1_slope, larger in ((large, 0.002, "pa"), (small, 0.02, "m1")):
        total, parts = gain_parts(follower(m1_slope=m1_slope, pa_conductance=pa_conductance), 1.3, 1.88, 16)
        smaller = "m1" if larger == "pa" else "pa"
        assert total < 0
        assert parts[larger] < parts[smaller] < 0
        assert parts["pa"] + parts["m1"] == pytest.approx(total, rel=0.02)


def test_gain_error_without_conductance_is_zero():
    total, parts = gain_parts(follower(), 1.3, 1.88, 16)
    assert abs(total) < 1e-7
    assert all(abs(part) < 1e-7 for part in parts.values())
