# Controller reset test runner tests

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def reset_run(build, *settings):
    return subprocess.run(["make", "-s", "-f", "logic/Makefile", "logic-reset", f"LOGIC_BUILD={build}", *settings],
                          cwd=ROOT, capture_output=True, text=True)


def test_clean_controller_has_no_unknown(tmp_path):
    result = reset_run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert re.search(r"^unknown = 0$", result.stdout, re.MULTILINE)
    assert "clock unknown: 0 unknown" in result.stdout and "clock running: 0 unknown" in result.stdout


# Controller copies with one register left out of the reset: trim leaves five unknown bits and share one
# in each check of both instances.
@pytest.mark.parametrize("line, unknown", [("      trim <= 5'b10000;\n", 120), ("      share <= 1'b0;\n", 24)])
def test_output_out_of_reset_is_counted(tmp_path, line, unknown):
    source = (ROOT / "logic" / "sabuf_ctrl.sv").read_text()
    assert source.count(line) == 1
    broken = tmp_path / "sabuf_ctrl.sv"
    broken.write_text(source.replace(line, ""))
    result = reset_run(tmp_path / "build", f"LOGIC_SOURCES={broken}")
    assert result.returncode == 0, result.stderr
    assert re.search(rf"^unknown = {unknown}$", result.stdout, re.MULTILINE)


def test_missing_figure_fails(tmp_path):
    result = reset_run(tmp_path, "VVP=echo garbled")
    assert result.returncode != 0
    assert "unknown =" not in result.stdout


def test_failed_simulator_fails(tmp_path):
    result = reset_run(tmp_path, "VVP=false")
    assert result.returncode != 0


def test_failed_compile_fails(tmp_path):
    result = reset_run(tmp_path, "IVERILOG=false")
    assert result.returncode != 0
