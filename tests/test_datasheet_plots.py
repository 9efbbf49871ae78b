# Datasheet plot tests

from pathlib import Path

import numpy as np
import pytest

import datasheet_plots
from measure import MeasureError
from test_post import plan_of, synthetic

STEP_MV = 31 * 0.6 / 32 * 1e3


def test_edges_pick_the_rise_and_the_fall():
    codes = [0, 31, 0, 16]
    traces = datasheet_plots.edges(synthetic(codes), plan_of(codes))
    rise_time, rise_far, rise_error = traces["rise"]
    fall_time, fall_far, fall_error = traces["fall"]
    assert rise_time[0] == pytest.approx(-datasheet_plots.LEAD, abs=1e-8)
    assert rise_error[0] == pytest.approx(-STEP_MV, abs=0.5)
    assert fall_error[0] == pytest.approx(STEP_MV, abs=0.5)
    assert abs(rise_error[-1]) < 0.1 and abs(fall_error[-1]) < 0.1
    assert rise_far[-1] > fall_far[-1] + 0.5


def test_edges_in_the_other_order():
    codes = [31, 0, 31, 16]
    traces = datasheet_plots.edges(synthetic(codes), plan_of(codes))
    assert traces["fall"][2][0] == pytest.approx(STEP_MV, abs=0.5)
    assert traces["rise"][2][0] == pytest.approx(-STEP_MV, abs=0.5)


def test_edges_without_a_full_step_fail():
    codes = [0, 16, 8, 24]
    with pytest.raises(MeasureError):
        datasheet_plots.edges(synthetic(codes), plan_of(codes))


def write_codes(path, rows, header="code,level_v,ideal_v,error_mv"):
    path.write_text(header + "\n" + "".join(f"{row}\n" for row in rows))
    return path


def model_rows(offset_mv=0.0):
    return [f"{code},{1.3 + code * 0.2 / 32 + offset_mv / 1e3},{1.3 + code * 0.2 / 32},{offset_mv}"
            for code in range(32)]


def test_model_codes_read_back(tmp_path):
    table = datasheet_plots.read_model_codes(write_codes(tmp_path / "codes.csv", model_rows(1.5)))
    assert list(table["code"]) == list(range(32))
    assert table["error_mv"] == pytest.approx(np.full(32, 1.5))


def test_model_codes_missing_column_fails(tmp_path):
    path = write_codes(tmp_path / "codes.csv", [row.rsplit(",", 1)[0] for row in model_rows()],
                       header="code,level_v,ideal_v")
    with pytest.raises(MeasureError):
        datasheet_plots.read_model_codes(path)


def test_model_codes_garbled_or_short_fail(tmp_path):
    rows = model_rows()
    rows[5] = "5,one,1.33,0"
    with pytest.raises(MeasureError):
        datasheet_plots.read_model_codes(write_codes(tmp_path / "garbled.csv", rows))
    with pytest.raises(MeasureError):
        datasheet_plots.read_model_codes(write_codes(tmp_path / "short.csv", model_rows()[:31]))
    with pytest.raises(MeasureError):
        datasheet_plots.read_model_codes(tmp_path / "missing.csv")


def test_plots_are_written(tmp_path):
    codes = [0, 31, 0, 16]
    traces = {"tt": datasheet_plots.edges(synthetic(codes), plan_of(codes))}
    datasheet_plots.plot_settling(traces, tmp_path / "settling.png", "test")
    models = {"tt": datasheet_plots.read_model_codes(write_codes(tmp_path / "codes.csv", model_rows()))}
    datasheet_plots.plot_transfer(models, tmp_path / "transfer.png", "test")
    time = np.linspace(0, 4e-6, 50)
    startup = {"tt": {"time": time, "supply": np.full(50, 3.3), "vbn": np.full(50, 0.9),
                      "vbp": np.full(50, 2.3), "nc_ua": np.full(50, 50.0), "pa_ua": np.full(50, 113.0)}}
    datasheet_plots.plot_startup(startup, tmp_path / "startup.png", "test")
    for name in ("settling", "transfer", "startup"):
        assert (tmp_path / f"{name}.png").stat().st_size > 1000


def test_missing_run_folder_fails(tmp_path):
    assert datasheet_plots.main([str(tmp_path / "nothing"), "--out", str(tmp_path)]) == 1




def write_spectrum(path, frequency, gain, header="frequency gain_db"):
    path.write_text(f" {header}\n" + "".join(f" {f:.10e} {g:.10e}\n" for f, g in zip(frequency, gain)))
    return path


def two_peaks(first_db, second_db):
    """Flat -50 dB with peaks at 100 kHz and 3 MHz, and higher points outside 1 kHz to 10 MHz."""
    frequency = np.logspace(2, 8, 301)
    gain = np.full(frequency.size, -50.0)
    gain[np.argmin(abs(frequency - 1e5))] = first_db
    gain[np.argmin(abs(frequency - 3e6))] = second_db
    gain[0] = -5.0
    gain[-1] = -10.0
    return frequency, gain


def bench_record(path):
    """The bench's wrdata layout, 50 points a decade from 100 Hz to 100 MHz, one resonance of known peak."""
    frequency = np.logspace(2, 8, 301)
    peak = 1.2589e6
    gain = -48.6 + 21.65 / (1 + (np.log10(frequency / peak) / 0.4) ** 2)
    lines = [" frequency         gain_db          "]
    lines += [f" {f:.10e} {g:.10e} " for f, g in zip(frequency, gain)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_psrr_bench_record_reads_back(tmp_path):
    print("psrr: a record in the bench's layout with its peak at a known point")
    table = datasheet_plots.read_psrr(bench_record(tmp_path / "psrr.dat"))
    assert table["frequency"][0] == pytest.approx(100)
    assert table["frequency"][-1] == pytest.approx(1e8)
    worst, frequency = datasheet_plots.worst_in_band(table)
    assert worst == pytest.approx(-26.95, abs=0.001)
    assert frequency == pytest.approx(1.2589e6, rel=1e-3)


def test_psrr_worst_in_both_orders(tmp_path):
    print("psrr: the higher of two peaks, either way round, with higher points outside the band")
    frequency, gain = two_peaks(-30.0, -25.0)
    table = datasheet_plots.read_psrr(write_spectrum(tmp_path / "later.dat", frequency, gain))
    worst, at = datasheet_plots.worst_in_band(table)
    assert worst == pytest.approx(-25.0)
    assert at == pytest.approx(3e6, rel=0.03)
    frequency, gain = two_peaks(-25.0, -30.0)
    table = datasheet_plots.read_psrr(write_spectrum(tmp_path / "earlier.dat", frequency, gain))
    worst, at = datasheet_plots.worst_in_band(table)
    assert worst == pytest.approx(-25.0)
    assert at == pytest.approx(1e5, rel=0.03)


def test_psrr_bad_records_fail(tmp_path):
    print("psrr: garbled, missing, short of the band, or without a gain column")
    frequency, gain = two_peaks(-30.0, -25.0)
    garbled = bench_record(tmp_path / "garbled.dat")
    lines = garbled.read_text().splitlines()
    lines[120] = " 1.2589254118e+05 -3.69x0e+01 "
    garbled.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        datasheet_plots.read_psrr(garbled)
    with pytest.raises(MeasureError):
        datasheet_plots.read_psrr(tmp_path / "missing.dat")
    with pytest.raises(MeasureError):
        datasheet_plots.read_psrr(write_spectrum(tmp_path / "short.dat", frequency[:150], gain[:150]))
    with pytest.raises(MeasureError):
        datasheet_plots.read_psrr(write_spectrum(tmp_path / "columns.dat", frequency, gain, "frequency gain"))
    with pytest.raises(MeasureError):
        datasheet_plots.read_psrr(write_spectrum(tmp_path / "backwards.dat", frequency[::-1], gain))


def test_psrr_plot_from_run_folders(tmp_path):
    print("psrr: plot from three corner folders, then a missing corner")
    for corner in datasheet_plots.CORNERS:
        folder = tmp_path / "run" / "spec" / "psrr" / corner
        folder.mkdir(parents=True)
        write_spectrum(folder / "psrr.dat", *two_peaks(-30.0, -25.0))
    arguments = [str(tmp_path / "run"), "--out", str(tmp_path), "--plots", "psrr"]
    assert datasheet_plots.main(arguments) == 0
    assert (tmp_path / "psrr.png").stat().st_size > 1000
    (tmp_path / "run" / "spec" / "psrr" / "ff_hot" / "psrr.dat").unlink()
    assert datasheet_plots.main(arguments) == 1
