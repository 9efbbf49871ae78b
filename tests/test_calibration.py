# Calibration search tests

import pytest

from model.calibration import LinearTrim, compare, crossing_code, search


def test_offset_rises_with_code_and_half_lowers_it():
    trim = LinearTrim(raw_mv=2.0, step_mv=1.0)
    assert trim.offset_mv(16, False) == pytest.approx(2.0)
    assert trim.offset_mv(17, False) == pytest.approx(3.0)
    assert trim.offset_mv(16, True) == pytest.approx(1.5)


@pytest.mark.parametrize("raw, code", [(5.0, 11), (-7.5, 23), (0.44, 16), (0.56, 15), (20.0, 0), (-20.0, 31)])
def test_search_finds_the_crossing(raw, code):
    trim = LinearTrim(raw_mv=raw, step_mv=1.1)
    assert search(trim.offset_mv) == code
    assert crossing_code(trim.offset_mv) == code


@pytest.mark.parametrize("raw", [3.3, -3.3, 0.2, -0.2, 9.9, -9.9])
def test_residual_within_half_a_step_both_signs(raw):
    trim = LinearTrim(raw_mv=raw, step_mv=1.1)
    residual = trim.offset_mv(search(trim.offset_mv), False)
    assert -0.55 < residual <= 0.55


def test_comparator_offset_shifts_the_code():
    trim = LinearTrim(raw_mv=0.0, step_mv=1.0)
    assert search(trim.offset_mv, comparator_offset_mv=0.0) == 16
    assert search(trim.offset_mv, comparator_offset_mv=2.0) == 18
    assert search(trim.offset_mv, comparator_offset_mv=-2.0) == 14


def test_compare_sign():
    assert compare(0.3) == 1
    assert compare(-0.3) == 0
    assert compare(0.3, comparator_offset_mv=0.5) == 0


def test_trace_follows_the_controller():
    trace = []
    search(LinearTrim(raw_mv=5.0, step_mv=1.1).offset_mv, trace=trace)
    assert [code for code, _ in trace] == [16, 8, 12, 10, 11]
    assert [decision for _, decision in trace] == [1, 0, 1, 0, 0]


def test_code_outside_range_fails():
    with pytest.raises(ValueError):
        LinearTrim(raw_mv=0.0, step_mv=1.0).offset_mv(32, False)
