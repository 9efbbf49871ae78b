# Controller bench runner tests

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "logic"
BENCH_TESTS = ["test_offset_signs", "test_range_ends", "test_start_in_closing_gap"]


def load_runner():
    # logic/cocotb is no package, and its name would hide the cocotb package on the path.
    spec = importlib.util.spec_from_file_location("logic_bench_run", ROOT / "logic" / "cocotb" / "run.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def load_bench():
    spec = importlib.util.spec_from_file_location("logic_bench_module", ROOT / "logic" / "cocotb" / "test_sabuf_ctrl.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


run = load_runner()
bench = load_bench()


def test_all_passed():
    results = run.read_results(CASES / "results_pass.xml", ["test_offset_signs", "test_start_in_closing_gap"])
    assert results == {"test_offset_signs": True, "test_start_in_closing_gap": True}


def test_failure_and_error_both_fail():
    results = run.read_results(CASES / "results_fail.xml", BENCH_TESTS)
    assert results == {"test_offset_signs": False, "test_range_ends": True, "test_start_in_closing_gap": False}


def test_missing_file_fails(tmp_path):
    with pytest.raises(run.ResultsError, match="missing"):
        run.read_results(tmp_path / "results.xml", BENCH_TESTS)


def test_garbled_file_fails():
    with pytest.raises(run.ResultsError, match="unreadable"):
        run.read_results(CASES / "results_garbled.xml", ["test_offset_signs", "test_start_in_closing_gap"])


def test_empty_file_fails(tmp_path):
    empty = tmp_path / "results.xml"
    empty.write_text("")
    with pytest.raises(run.ResultsError, match="unreadable"):
        run.read_results(empty, BENCH_TESTS)


def test_absent_test_fails():
    with pytest.raises(run.ResultsError, match="test_range_ends"):
        run.read_results(CASES / "results_pass.xml", BENCH_TESTS)


def test_unknown_test_fails():
    with pytest.raises(run.ResultsError, match="unknown"):
        run.read_results(CASES / "results_pass.xml", ["test_offset_signs"])


def test_skipped_test_fails():
    with pytest.raises(run.ResultsError, match="skipped"):
        run.read_results(CASES / "results_skipped.xml", ["test_offset_signs", "test_start_in_closing_gap"])


def test_repeated_test_fails():
    with pytest.raises(run.ResultsError, match="twice"):
        run.read_results(CASES / "results_twice.xml", ["test_offset_signs", "test_start_in_closing_gap"])


def test_bench_tests_found_by_decorator():
    assert run.bench_tests(CASES / "bench_module.py") == ["test_first", "test_second"]


def test_bench_module_has_its_tests():
    names = run.bench_tests(ROOT / "logic" / "cocotb" / "test_sabuf_ctrl.py")
    assert "test_din_capture_edges" in names and "test_start_in_closing_gap" in names
    for name in ("test_share_edges", "test_share_never_with_drive", "test_share_low_in_reset_and_calibration",
                 "test_share_taken_at_start", "test_share_disabled", "test_drive_after_calibration"):
        assert name in names
    assert len(names) == len(set(names)) >= 17


# Share phase in the bench's expected outputs
def test_level_edges_known_trace():
    rows = [{"share": level} for level in "0011100100"]
    assert bench.level_edges(rows, "share") == ([2, 7], [5, 8])


@pytest.mark.parametrize("modes, share_rises, share_falls", [({0: 1, 24: 0}, [2], [20]), ({0: 0, 24: 1}, [26], [44])])
def test_expected_share_edges_both_orders(modes, share_rises, share_falls):
    rows = bench.expected_conversions([(0, 0b00101), (24, 0b10100)], 52, 16, 1, modes)
    assert bench.level_edges(rows, "share") == (share_rises, share_falls)
    assert bench.level_edges(rows, "drive") == ([23, 47], [1, 25])
    assert bench.overlaps(rows) == []


def test_expected_share_off_without_modes():
    rows = bench.expected_conversions([(0, 0b11111)], 28, 16, 0)
    assert all(row["share"] == "0" for row in rows)


def test_start_modes_from_start_edges():
    levels = [1, 0] + ["X"] * 22 + [0, 1, 1]
    assert bench.start_modes([(0, 3), (24, 5)], levels) == {0: 1, 24: 0}


def test_unknown_share_en_at_start_fails():
    with pytest.raises(AssertionError, match="E24"):
        bench.start_modes([(0, 3), (24, 5)], [1] * 24 + ["X"] * 4)


def test_missing_simulator_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert run.main(["--build", str(tmp_path / "build")]) != 0
    assert "failed =" not in capsys.readouterr().out


def test_clean_controller_passes(tmp_path, capsys):
    assert run.main(["--build", str(tmp_path / "build")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1] == "failed = 0"
