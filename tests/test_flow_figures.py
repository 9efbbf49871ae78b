# Flow figure tests

import shutil
from pathlib import Path

import pytest

from flow import figures

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


# Known slacks
def test_met_slack():
    assert figures.worst_slack(case("setup_met.rpt")) == pytest.approx(79.9833, abs=1e-9)


def test_violated_slack_keeps_its_sign():
    assert figures.worst_slack(case("hold_violated.rpt")) == pytest.approx(-1.0785, abs=1e-9)


# Worst of several paths
@pytest.mark.parametrize("first, second", [
    ("hold_met.rpt", "setup_met.rpt"),
    ("setup_met.rpt", "hold_met.rpt"),
])
def test_worst_of_two_met(first, second):
    text = case(first) + "\n\n" + case(second)
    assert figures.worst_slack(text) == pytest.approx(0.1252, abs=1e-9)


@pytest.mark.parametrize("first, second", [
    ("hold_violated.rpt", "hold_met.rpt"),
    ("hold_met.rpt", "hold_violated.rpt"),
])
def test_worst_of_met_and_violated(first, second):
    text = case(first) + "\n\n" + case(second)
    assert figures.worst_slack(text) == pytest.approx(-1.0785, abs=1e-9)


# Bad reports
def test_garbled_number_fails():
    with pytest.raises(figures.FigureError, match="not a number"):
        figures.worst_slack(case("garbled.rpt"))


def test_sign_against_verdict_fails():
    text = case("setup_met.rpt").replace("79.9833   slack (MET)", "-79.9833   slack (MET)")
    with pytest.raises(figures.FigureError, match="marked MET"):
        figures.worst_slack(text)


def test_cut_slack_line_fails():
    text = case("setup_met.rpt").replace("slack (MET)", "slack (ME")
    with pytest.raises(figures.FigureError, match="unparsed"):
        figures.worst_slack(text)


@pytest.mark.parametrize("text", ["", "No paths found.\n", case("setup_met.rpt")[:400]])
def test_report_without_paths_fails(text):
    with pytest.raises(figures.FigureError, match="no timed path"):
        figures.worst_slack(text)


# Route violations
def test_final_violation_count():
    assert figures.route_violations(case("route_three.json")) == 3


@pytest.mark.parametrize("text", [
    "",
    "{\"detailedroute__route__drc_errors\": ",
    "{\"detailedroute__route__drc_errors__iter:0\": 41}",
    "{\"detailedroute__route__drc_errors\": -1}",
    "{\"detailedroute__route__drc_errors\": \"0\"}",
    "{\"detailedroute__route__drc_errors\": null}",
    "[0]",
])
def test_bad_route_metrics_fail(text):
    with pytest.raises(figures.FigureError):
        figures.route_violations(text)


# Whole run
def folder(tmp_path):
    reports = tmp_path / "timing"
    reports.mkdir()
    shutil.copy(CASES / "setup_met.rpt", reports / "slow_setup.rpt")
    shutil.copy(CASES / "hold_met.rpt", reports / "slow_hold.rpt")
    (reports / "fast_setup.rpt").write_text(case("setup_met.rpt") + case("hold_met.rpt"))
    shutil.copy(CASES / "hold_violated.rpt", reports / "fast_hold.rpt")
    return reports


def test_main_prints_five_figures(tmp_path, capsys):
    reports = folder(tmp_path)
    assert figures.main([str(reports), str(CASES / "route_three.json")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == [
        "setup_slow_ns = 79.9833",
        "hold_slow_ns = 0.1252",
        "setup_fast_ns = 0.1252",
        "hold_fast_ns = -1.0785",
        "route_violations = 3",
    ]


@pytest.mark.parametrize("missing", ["slow_setup.rpt", "slow_hold.rpt", "fast_setup.rpt", "fast_hold.rpt"])
def test_main_fails_on_a_missing_report(tmp_path, capsys, missing):
    reports = folder(tmp_path)
    (reports / missing).unlink()
    assert figures.main([str(reports), str(CASES / "route_three.json")]) == 1
    assert capsys.readouterr().out == ""


def test_main_fails_on_missing_metrics(tmp_path, capsys):
    reports = folder(tmp_path)
    assert figures.main([str(reports), str(tmp_path / "5_2_route.json")]) == 1
    assert capsys.readouterr().out == ""
