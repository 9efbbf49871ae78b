# Drift script tests

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import drift
import post
import schedule
from drift import FIGURES, Reading
from measure import MeasureError
from test_post import last_transfer, synthetic

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "drift.py"
CODES = [0, 8, 16, 24, 31]


def write_wave(folder, table):
    """A static record in wrdata layout."""
    folder.mkdir(parents=True, exist_ok=True)
    rows = np.column_stack([table[column] for column in post.COLUMNS])[::4]
    lines = [" ".join(post.COLUMNS)] + [" ".join(f"{value:.9g}" for value in row) for row in rows]
    (folder / "wave.dat").write_text("\n".join(lines) + "\n")
    return folder


def test_static_record_gives_its_code_errors_and_raw_offset(tmp_path):
    print("drift: reading a synthetic static record, 1.5 mV of error, code 19")
    reading = drift.read_static(write_wave(tmp_path, synthetic(CODES, follower_error=1.5e-3, raw=-0.004, trim=19)))
    assert reading.code == 19
    assert reading.errors_mv == pytest.approx([1.5] * 5, abs=1e-3)
    assert reading.raw_mv == pytest.approx(-4.0, abs=1e-3)
    assert reading.error_mv == pytest.approx(1.5, abs=1e-3)
    assert reading.gain_mv == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("first, last", [(-1.2e-3, 0.4e-3), (0.4e-3, -1.2e-3)])
def test_static_record_gives_the_gain_with_its_sign(tmp_path, first, last):
    table = synthetic(CODES)
    split = table["time"] > last_transfer(0) + schedule.READ_DELAY + 0.1e-6
    table["far"] = table["far"] + np.where(split, last, first)
    reading = drift.read_static(write_wave(tmp_path, table))
    assert reading.errors_mv[0] == pytest.approx(first * 1e3, abs=1e-3)
    assert reading.gain_mv == pytest.approx((last - first) * 1e3, abs=1e-3)
    assert reading.error_mv == pytest.approx(1.2, abs=1e-3)


def test_missing_static_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        drift.read_static(tmp_path)


def test_garbled_static_record_fails(tmp_path):
    write_wave(tmp_path, synthetic(CODES))
    text = (tmp_path / "wave.dat").read_text().splitlines()
    text[50] = text[50].replace(" ", " x", 1)
    (tmp_path / "wave.dat").write_text("\n".join(text) + "\n")
    with pytest.raises(MeasureError):
        drift.read_static(tmp_path)


def test_static_record_of_a_short_run_fails(tmp_path):
    table = synthetic(CODES)
    stop = len(table["time"]) // 2
    write_wave(tmp_path, {name: values[:stop] for name, values in table.items()})
    with pytest.raises(MeasureError):
        drift.read_static(tmp_path)


@pytest.mark.parametrize("errors", [(1.0, 0.5, 0.0, -0.5, -2.5), (-2.5, -0.5, 0.0, 0.5, 1.0), (0.0, 2.5, 0.0, 1.0, 0.0)])
def test_reading_takes_the_error_of_largest_magnitude(errors):
    assert Reading(16, errors, 0.3, 0.0).error_mv == pytest.approx(2.5)


def reading(code, error, raw=0.0, gain=0.0):
    """A reading whose errors step from error - gain/2 at code 0 to error + gain/2 at code 31."""
    errors = tuple(error + gain * (level / 31 - 0.5) for level in CODES)
    return Reading(code, errors, raw, errors[-1] - errors[0])


def test_sample_figures_of_known_readings():
    own = {"cold": reading(18, 0.5, raw=-1.2, gain=-0.4), "hot": reading(16, -0.25, raw=1.0, gain=-0.8)}
    held = {"cold": reading(16, -2.0, gain=-0.6), "hot": reading(18, 3.0, gain=-2.0)}
    figures = drift.sample_figures(own, held)
    assert list(figures) == list(FIGURES)
    assert (figures["code_cold"], figures["code_hot"]) == (18, 16)
    assert figures["err_cold_mv"] == pytest.approx(0.7)
    assert figures["err_hot_mv"] == pytest.approx(0.65)
    assert figures["err_cold_held_mv"] == pytest.approx(2.3)
    assert figures["err_hot_held_mv"] == pytest.approx(4.0)
    assert figures["err_held_max_mv"] == pytest.approx(4.0)
    assert (figures["raw_cold_mv"], figures["raw_hot_mv"]) == pytest.approx((-1.2, 1.0))
    assert figures["raw_drift_mv"] == pytest.approx(2.2)
    assert figures["gain_cold_mv"] == pytest.approx(-0.4)
    assert figures["gain_hot_held_mv"] == pytest.approx(-2.0)
    assert figures["gain_max_mv"] == pytest.approx(2.0)


@pytest.mark.parametrize("cold_error, hot_error", [(-4.0, 1.0), (1.0, -4.0)])
def test_held_error_is_the_worst_of_either_end(cold_error, hot_error):
    own = {"cold": reading(18, 0.0), "hot": reading(16, 0.0)}
    held = {"cold": reading(16, cold_error), "hot": reading(18, hot_error)}
    assert drift.sample_figures(own, held)["err_held_max_mv"] == pytest.approx(4.0)


@pytest.mark.parametrize("cold_gain, hot_gain", [(-3.0, 1.0), (1.0, -3.0)])
def test_gain_is_the_worst_of_the_four_runs(cold_gain, hot_gain):
    own = {"cold": reading(18, 0.0, gain=cold_gain), "hot": reading(16, 0.0, gain=0.5)}
    held = {"cold": reading(16, 0.0, gain=0.2), "hot": reading(18, 0.0, gain=hot_gain)}
    assert drift.sample_figures(own, held)["gain_max_mv"] == pytest.approx(3.0)


def test_raw_drift_falling():
    own = {"cold": reading(15, 0.0, raw=2.0), "hot": reading(17, 0.0, raw=-0.5)}
    held = {"cold": reading(17, 0.0), "hot": reading(15, 0.0)}
    assert drift.sample_figures(own, held)["raw_drift_mv"] == pytest.approx(-2.5)


@pytest.mark.parametrize("cold_code, hot_code", [(18, 18), (16, 16), (16, 17)])
def test_held_run_with_another_code_fails(cold_code, hot_code):
    own = {"cold": reading(18, 0.0), "hot": reading(16, 0.0)}
    held = {"cold": reading(cold_code, 0.0), "hot": reading(hot_code, 0.0)}
    with pytest.raises(MeasureError, match="held run"):
        drift.sample_figures(own, held)


def known_figures(scale=1.0):
    return {name: (index + 1) * scale for index, name in enumerate(FIGURES)}


def test_record_reads_back(tmp_path):
    drift.write_record(tmp_path / drift.RECORD, known_figures(0.5))
    assert drift.read_record(tmp_path / drift.RECORD) == pytest.approx(known_figures(0.5))


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        drift.read_record(tmp_path / drift.RECORD)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("err_hot_mv = 4", "err_hot_mv = x"),
    lambda text: text.replace("err_hot_mv = 4", "err_hot_mv = nan"),
    lambda text: text.replace("err_hot_mv = 4\n", ""),
    lambda text: text + "err_hot_mv = 4\n",
    lambda text: text + "static_error = 4\n",
    lambda text: text.replace("err_hot_mv = 4", "err_hot_mv 4"),
    lambda text: "",
])
def test_garbled_record_fails(tmp_path, change):
    path = tmp_path / drift.RECORD
    drift.write_record(path, known_figures())
    path.write_text(change(path.read_text()))
    with pytest.raises(MeasureError):
        drift.read_record(path)


def write_samples(folder, values):
    """One record a sample, err_held_max_mv set from values and every other figure 1."""
    for index, value in enumerate(values):
        figures = {name: 1.0 for name in FIGURES}
        figures["err_held_max_mv"] = value
        figures["raw_drift_mv"] = -value
        sample = folder / f"tt_sample_{index + 1}"
        sample.mkdir(parents=True)
        drift.write_record(sample / drift.RECORD, figures)


@pytest.mark.parametrize("values, sample", [([2.0, 5.5, 3.0], "tt_sample_2"), ([5.5, 2.0, 3.0], "tt_sample_1"),
                                            ([3.0, 2.0, 5.5], "tt_sample_3")])
def test_summary_picks_the_worst_in_any_order(tmp_path, values, sample):
    write_samples(tmp_path, values)
    found = drift.summary(tmp_path, 3)
    assert found["err_held_max_mv"] == (pytest.approx(5.5), sample, pytest.approx(2.0), pytest.approx(5.5))
    assert found["raw_drift_mv"][0] == pytest.approx(-5.5)
    assert found["raw_drift_mv"][1] == sample


def test_summary_with_a_missing_sample_fails(tmp_path):
    write_samples(tmp_path, [1.0, 2.0])
    with pytest.raises(MeasureError, match="expected 3"):
        drift.summary(tmp_path, 3)


def test_summary_with_a_garbled_sample_fails(tmp_path):
    write_samples(tmp_path, [1.0, 2.0])
    path = tmp_path / "tt_sample_2" / drift.RECORD
    path.write_text(path.read_text().replace("code_hot = 1", "code_hot = one"))
    with pytest.raises(MeasureError):
        drift.summary(tmp_path, 2)


def run(arguments, env=None):
    print(f"drift: running scripts/drift.py {' '.join(arguments)}")
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True,
                          env=env or os.environ.copy())


def test_script_prints_the_worst_and_exits_zero(tmp_path):
    write_samples(tmp_path, [2.0, 5.5])
    result = run(["summary", str(tmp_path), "--samples", "2"])
    assert result.returncode == 0
    assert "worst_err_held_max_mv = 5.5" in result.stdout.splitlines()


def test_script_without_records_exits_non_zero(tmp_path):
    result = run(["summary", str(tmp_path), "--samples", "10"])
    assert result.returncode == 1
    assert "found 0 sample records" in result.stderr


def test_script_outside_signoff_exits_non_zero():
    env = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = run(["sample"], env)
    assert result.returncode == 1
    assert "not set" in result.stderr


def test_held_deck_refuses_a_code_outside_the_trim():
    with pytest.raises(MeasureError):
        drift.held_deck(None, 32)
