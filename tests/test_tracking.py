# Tracking bench tests, on a stand-in follower with a known error

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "tracking.spice"

STUBS = """
.param vdd=3.3
.subckt bias vbp vbn vdd vss
Rp vbp vss 1k
Rn vbn vss 1k
.ends bias
.subckt trim_dac t4 t3 t2 t1 t0 half iout vbn vdd vss
Rout iout vss 1g
.ends trim_dac
.subckt follower vin fo b vbp vbn vdd vss
Rb b vss 1k
Bfo fo vss V = v(vin) + {offset} + (v(vin) > 1.6 ? {upper}*(v(vin) - 1.6) : {lower}*(v(vin) - 1.6))
.ends follower
"""


def run_deck(tmp_path, offset, upper, lower, edit=None):
    """Figures that the deck prints, and its exit code, with the stand-in follower."""
    text = DECK.read_text()
    text = "\n".join(line for line in text.splitlines() if not line.lower().startswith(".include"))
    stubs = STUBS.replace("{offset}", str(offset)).replace("{upper}", str(upper)).replace("{lower}", str(lower))
    text = text.replace("\n.control", stubs + "\n.control", 1)
    if edit:
        text = edit(text)
    deck = tmp_path / "tracking.spice"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=120)
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}
    return figures, result.returncode


def test_worst_at_the_top(tmp_path):
    figures, code = run_deck(tmp_path, 0.005, 0.01, 0.002)
    assert code == 0
    assert figures["tracking_mv"] == pytest.approx(2.8125, abs=1e-3)
    assert figures["error_mid_mv"] == pytest.approx(5.0, abs=1e-3)


def test_worst_at_the_bottom(tmp_path):
    figures, code = run_deck(tmp_path, -0.005, 0.002, 0.01)
    assert code == 0
    assert figures["tracking_mv"] == pytest.approx(3.0, abs=1e-3)
    assert figures["error_mid_mv"] == pytest.approx(-5.0, abs=1e-3)


def test_falling_error_reads_positive(tmp_path):
    figures, code = run_deck(tmp_path, 0.0, -0.004, -0.004)
    assert code == 0
    assert figures["tracking_mv"] == pytest.approx(1.2, abs=1e-3)


def test_wrong_level_count_fails(tmp_path):
    figures, code = run_deck(tmp_path, 0.0, 0.01, 0.01, edit=lambda text: text.replace("1.88125", "1.8625"))
    assert code != 0
    assert "tracking_mv" not in figures
