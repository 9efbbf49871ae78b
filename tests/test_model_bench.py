# Model bench figure tests

import numpy as np
import pytest

import post
from measure import MeasureError
from model.bench import Calibration, agreement, calibrate, conversions, drift, monotonic
from model.calibration import LinearTrim
from model.dac import Capacitance, Dac, ideal_level
import schedule
from test_post import last_transfer, plan_of, synthetic

STATIC_CODES = [0, 8, 16, 24, 31]


def test_agreement_picks_the_worst_in_both_orders_and_keeps_its_sign():
    assert agreement([1.0, 0.5, -0.2], [0.2, 0.4, -0.1]) == pytest.approx((0.8, 0.8))
    assert agreement([0.2, 0.4, -0.1], [1.0, 0.5, -0.2]) == pytest.approx((0.8, -0.8))
    assert agreement([0.5, -0.9], [0.4, 0.1]) == pytest.approx((1.0, -1.0))


def test_agreement_is_taken_code_by_code():
    # the same peak error at different codes is no agreement
    assert agreement([1.0, 0.0], [0.0, 1.0])[0] == pytest.approx(1.0)


def test_agreement_needs_matching_lists():
    with pytest.raises(ValueError):
        agreement([1.0], [1.0, 2.0])
    with pytest.raises(ValueError):
        agreement([], [])


def test_monotonic_catches_a_swapped_pair():
    levels = list(np.linspace(1.3, 1.49375, 32))
    assert monotonic(levels) == 1
    levels[15], levels[16] = levels[16], levels[15]
    assert monotonic(levels) == 0
    assert monotonic([1.3, 1.3, 1.4]) == 0


class LineModel:
    """A follower whose offset is a known straight line in the trim code."""

    def __init__(self, raw_mv, step_mv):
        self.trim = LinearTrim(raw_mv, step_mv)

    def offset(self, vin, code, half=False):
        return self.trim.offset_mv(code, half) * 1e-3


class FixedLoad:
    def __init__(self, level):
        self.level = level

    def mid_scale(self, vl, vh, capacitance):
        return self.level


@pytest.mark.parametrize("raw, code", [(5.0, 11), (-7.5, 23), (0.44, 16), (0.56, 15)])
def test_calibration_runs_the_search_on_the_model(raw, code):
    found = calibrate(LineModel(raw, 1.1), FixedLoad(1.6), 1.3, 1.9, None)
    assert found == Calibration(1.6, code, pytest.approx(raw), found.margin_mv)
    assert 0 < found.margin_mv <= 0.55 + 1e-9


def test_comparator_offset_moves_the_code():
    assert calibrate(LineModel(0.0, 1.0), FixedLoad(1.6), 1.3, 1.9, None, comparator_offset_mv=2.0).code == 18


def test_drift_of_a_known_follower_rising():
    found = drift((-20.0, LineModel(-1.0, 1.1)), (85.0, LineModel(1.1, 1.1)), 1.6, 17)
    assert found["drift_offset_cold_mv"] == pytest.approx(0.1)
    assert found["drift_offset_hot_mv"] == pytest.approx(2.2)
    assert found["drift_signed_mv"] == pytest.approx(2.1)
    assert found["drift_mv"] == pytest.approx(2.1)
    assert found["drift_uv_per_k"] == pytest.approx(20.0)
    assert (found["drift_raw_cold_mv"], found["drift_raw_hot_mv"]) == pytest.approx((-1.0, 1.1))
    assert (found["drift_code_cold"], found["drift_code_hot"], found["drift_code_held"]) == (17, 15, 17)


def test_drift_of_a_known_follower_falling():
    found = drift((-20.0, LineModel(1.1, 1.1)), (85.0, LineModel(-1.0, 1.1)), 1.6, 17)
    assert found["drift_signed_mv"] == pytest.approx(-2.1)
    assert found["drift_mv"] == pytest.approx(2.1)
    assert found["drift_uv_per_k"] == pytest.approx(-20.0)
    assert (found["drift_code_cold"], found["drift_code_hot"]) == (15, 17)


def test_drift_holds_the_code_at_both_ends():
    # the same raw offset with unequal steps: only the held code shows the move
    found = drift((-20.0, LineModel(0.0, 1.0)), (85.0, LineModel(0.0, 1.5)), 1.6, 20)
    assert (found["drift_offset_cold_mv"], found["drift_offset_hot_mv"]) == pytest.approx((4.0, 6.0))
    assert found["drift_signed_mv"] == pytest.approx(2.0)
    assert found["drift_raw_hot_mv"] - found["drift_raw_cold_mv"] == pytest.approx(0.0)


def test_drift_with_the_ends_swapped_fails():
    with pytest.raises(ValueError):
        drift((85.0, LineModel(0.0, 1.0)), (-20.0, LineModel(0.0, 1.0)), 1.6, 16)


def test_ideal_channel_converts_to_the_dac_equation():
    rows = conversions(LineModel(0.0, 0.0), Dac(Capacitance(3e-12), 3e-12), range(32), 1.3, 1.5, 16, 1.4)
    assert [row["code"] for row in rows] == list(range(32))
    for row in rows:
        assert row["out"] == pytest.approx(ideal_level(row["code"], 1.3, 1.5), abs=1e-12)
        assert row["ideal"] == pytest.approx(ideal_level(row["code"], 1.3, 1.5))


def test_trimmed_offset_reaches_every_level():
    rows = conversions(LineModel(0.3, 1.0), Dac(Capacitance(3e-12), 3e-12), [0, 31], 1.3, 1.5, 16, 1.4)
    assert [row["out"] - row["vin"] for row in rows] == pytest.approx([0.3e-3, 0.3e-3])


def test_static_errors_per_code():
    table = synthetic(STATIC_CODES, follower_error=0.7e-3)
    errors = post.static_errors(table, plan_of(STATIC_CODES))
    assert errors == pytest.approx([0.7e-3] * 5, abs=1e-6)


@pytest.mark.parametrize("first, second", [(-1.2e-3, 0.4e-3), (0.4e-3, -1.2e-3)])
def test_static_errors_keep_unequal_codes_apart(first, second):
    table = synthetic(STATIC_CODES)
    split = table["time"] > last_transfer(0) + schedule.READ_DELAY + 0.1e-6
    table["far"] = table["far"] + np.where(split, second, first)
    errors = post.static_errors(table, plan_of(STATIC_CODES))
    assert errors[0] == pytest.approx(first, abs=1e-6)
    assert errors[-1] == pytest.approx(second, abs=1e-6)


def test_static_errors_without_every_transfer_fail():
    table = synthetic(STATIC_CODES)
    with pytest.raises(MeasureError):
        post.static_errors(table, plan_of(STATIC_CODES + [31]))


def test_codes_file_holds_every_code_in_order(tmp_path):
    import csv
    from model.bench import write_codes
    rows = conversions(LineModel(0.5, 0.0), Dac(Capacitance(3e-12), 3e-12), range(32), 1.3, 1.5, 16, 1.4)
    write_codes(tmp_path / "codes.csv", rows)
    with open(tmp_path / "codes.csv", newline="") as handle:
        read = list(csv.DictReader(handle))
    assert [int(row["code"]) for row in read] == list(range(32))
    assert [float(row["error_mv"]) for row in read] == pytest.approx([0.5] * 32, abs=1e-6)
    assert float(read[31]["level_v"]) == pytest.approx(1.49425, abs=1e-9)
