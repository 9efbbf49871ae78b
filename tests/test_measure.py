# Waveform measurement tests

import math

import numpy as np
import pytest

from measure import (MeasureError, crossings, mean_between, read_table,
                     settle_time, value_at, worst)


def write_table(path, names, rows):
    lines = [" ".join(names)] + [" ".join(str(x) for x in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_reads_columns(tmp_path):
    path = tmp_path / "run.dat"
    write_table(path, ["time", "far"], [[0, 1.0], [1e-6, 1.5], [2e-6, 2.0]])
    table = read_table(path, ["time", "far"])
    assert table["far"][1] == pytest.approx(1.5)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_table(tmp_path / "absent.dat", ["time"])


def test_missing_column_fails(tmp_path):
    path = tmp_path / "run.dat"
    write_table(path, ["time", "far"], [[0, 1.0], [1e-6, 1.5]])
    with pytest.raises(MeasureError, match="vin"):
        read_table(path, ["time", "far", "vin"])


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text("time far\n0 1.0\n1e-6 x1.5\n")
    with pytest.raises(MeasureError):
        read_table(path, ["time", "far"])


def test_short_row_fails(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text("time far\n0 1.0\n1e-6\n")
    with pytest.raises(MeasureError):
        read_table(path, ["time", "far"])


def test_empty_file_fails(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text("")
    with pytest.raises(MeasureError):
        read_table(path, ["time"])


def test_crossings_of_a_known_ramp():
    time = np.linspace(0, 1, 101)
    ramp = 2.0 * time
    assert crossings(time, ramp, 0.5) == pytest.approx([0.25])
    assert crossings(time, ramp, 0.5, rising=False) == []
    assert crossings(time, 2.0 - ramp, 0.5, rising=False) == pytest.approx([0.75])


def test_value_outside_record_fails():
    time = np.array([0.0, 1.0])
    with pytest.raises(MeasureError):
        value_at(time, time, 2.0)


def exponential(tau, start, initial, final, stop=10e-6, points=20001):
    time = np.linspace(0, stop, points)
    signal = np.where(time < start, initial, final + (initial - final) * np.exp(-(time - start) / tau))
    return time, signal


@pytest.mark.parametrize("initial, final", [(1.3, 1.88125), (1.88125, 1.3)])
def test_settling_of_steps_both_ways(initial, final):
    tau = 0.4e-6
    time, signal = exponential(tau, 1e-6, initial, final)
    expected = tau * math.log(abs(final - initial) / 6e-3)
    measured = settle_time(time, signal, 1e-6, 9e-6, final, 6e-3)
    assert measured == pytest.approx(expected, rel=0.01)


def test_settling_tells_unequal_time_constants_apart():
    time, fast = exponential(0.2e-6, 1e-6, 1.3, 1.9)
    _, slow = exponential(0.4e-6, 1e-6, 1.3, 1.9)
    quick = settle_time(time, fast, 1e-6, 9e-6, 1.9, 6e-3)
    late = settle_time(time, slow, 1e-6, 9e-6, 1.9, 6e-3)
    assert late == pytest.approx(2 * quick, rel=0.02)


def test_settling_counts_overshoot():
    time = np.linspace(0, 4e-6, 4001)
    signal = 1.9 + 0.02 * np.exp(-time / 0.5e-6) * np.cos(2 * math.pi * time / 1e-6)
    measured = settle_time(time, signal, 0.0, 4e-6, 1.9, 6e-3)
    assert 0.4e-6 < measured < 0.8e-6


def test_signal_that_never_settles_reports_the_window():
    time, signal = exponential(5e-6, 1e-6, 1.3, 1.9)
    assert settle_time(time, signal, 1e-6, 3e-6, 1.9, 6e-3) == pytest.approx(2e-6)


def test_worst_keeps_sign_in_either_order():
    assert worst([1.0, -3.0, 2.0]) == -3.0
    assert worst([2.0, -3.0, 1.0]) == -3.0
    assert worst([-1.0, 4.0, -2.0]) == 4.0
    assert worst([-2.0, 4.0, -1.0]) == 4.0
    with pytest.raises(MeasureError):
        worst([])


def test_mean_of_a_ramp():
    time = np.linspace(0, 1, 11)
    assert mean_between(time, 3.0 * time, 0.0, 1.0) == pytest.approx(1.5, rel=1e-3)
