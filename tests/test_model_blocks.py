# Model block run tests

import numpy as np
import pytest

from model import blocks, spice
from model.spice import SimulationError

GOOD_LOG = f"""Note: No compatibility mode selected!
Circuit: sabuf static error, codes 0, 8, 16, 24 and 31
Warning: Dynamic gmin stepping failed
c_hold_node = 6.2654073827e-12
{spice.DONE}
"""


def test_clean_log_passes():
    spice.check_log(GOOD_LOG, "deck")


@pytest.mark.parametrize("line", ["Error: no such vector onoise_spectrum", "doAnalyses: TRAN:  Timestep too small",
                                  "Error on line 12 : xm1 a b c", "simulation(s) aborted",
                                  "Unable to find definition of model nsg13; could not find it"])
def test_failure_line_fails(line):
    with pytest.raises(SimulationError):
        spice.check_log(GOOD_LOG + line + "\n", "deck")


def test_log_that_stops_early_fails():
    with pytest.raises(SimulationError, match="stopped"):
        spice.check_log(GOOD_LOG.replace(spice.DONE, ""), "deck")


def test_values_read_once_each():
    assert spice.read_values(GOOD_LOG, ["c_hold_node"]) == {"c_hold_node": pytest.approx(6.2654073827e-12)}
    with pytest.raises(SimulationError, match="twice"):
        spice.read_values(GOOD_LOG + "c_hold_node = 1\n", ["c_hold_node"])
    with pytest.raises(SimulationError, match="no value"):
        spice.read_values(GOOD_LOG, ["a_gain"])
    with pytest.raises(SimulationError, match="not a number"):
        spice.read_values("a_gain = oops\n", ["a_gain"])


def write(tmp_path, text):
    path = tmp_path / "table.dat"
    path.write_text(text)
    return path


def test_columns_read_by_name(tmp_path):
    path = write(tmp_path, " v-sweep vsg current\n 0.5 0.5 1e-6\n 0.6 0.6 2e-6\n")
    columns = spice.read_columns(path, ["current", "vsg"])
    assert columns["current"] == pytest.approx([1e-6, 2e-6])


@pytest.mark.parametrize("text", ["", " vsg current\n", " vsg current\n 0.5 x\n", " vsg current\n 0.5 nan\n",
                                  " vsg\n 0.5\n", " vsg current\n 0.5 1 2\n"])
def test_garbled_table_fails(tmp_path, text):
    with pytest.raises(SimulationError):
        spice.read_columns(write(tmp_path, text), ["vsg", "current"])


def test_missing_table_fails(tmp_path):
    with pytest.raises(SimulationError):
        spice.read_columns(tmp_path / "none.dat", ["vsg"])


def test_nested_sweep_becomes_a_grid():
    outer = np.repeat([0.2, 0.3, 0.4], 4)
    inner = np.tile([0.5, 0.6, 0.7, 0.8], 3)
    values = outer * 10 + inner
    vsd, vsg, grid = blocks.grid_table(outer, inner, values, "m1")
    assert vsd == pytest.approx([0.2, 0.3, 0.4])
    assert vsg == pytest.approx([0.5, 0.6, 0.7, 0.8])
    assert grid[2, 1] == pytest.approx(4.6)
    with pytest.raises(SimulationError):
        blocks.grid_table(outer[:-1], inner[:-1], values[:-1], "m1")


@pytest.mark.parametrize("code, half, rails", [(16, False, "0 vdd vdd vdd vdd 0"), (0, True, "vdd vdd vdd vdd vdd vdd"),
                                               (21, False, "0 vdd 0 vdd 0 0")])
def test_trim_rails(code, half, rails):
    assert blocks.trim_rails(code, half) == rails


def test_charge_schedule_events_in_order():
    schedule = blocks.ChargeSchedule([(1.9, 31), (1.5, 10)], 1.3, 1.9)
    kinds = [event["kind"] for event in schedule.events]
    assert kinds[:2] == ["reset", "select"]
    assert kinds.count("reset") == 3 and kinds.count("last") == 2
    assert kinds.count("transfer") == 8 and kinds.count("select") == 11
    for event in schedule.events:
        assert event.get("previous", 0.0) <= event["before"] < event["after"] <= schedule.stop
    bits = [event["bit"] for event in schedule.events if event["kind"] == "select"]
    assert bits == [0, 1, 1, 1, 1, 1, 0, 1, 0, 1, 0]
    assert schedule.vh_points[-1][1] == 1.5


def test_charge_schedule_phases():
    schedule = blocks.ChargeSchedule([(1.9, 1)], 1.3, 1.9)
    assert schedule.pwl("dac_reset", False, "1.2").startswith("pwl(0.0000n 1.2 ")
    assert schedule.pwl("dac_reset", True, "1.2").startswith("pwl(0.0000n 0 ")
    assert schedule.pwl("p2", False, "1.2").startswith("pwl(0.0000n 0 ")
    # four transfers rise and fall, the last one only rises
    assert schedule.pwl("p2", False, "1.2").count(" 1.2") == 9


def test_inline_fills_includes_and_root(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "body.spice").write_text("* body\n.control\ntran 1n 2n\n.endc\n")
    (tmp_path / "benches" / "top.spice").write_text('title\n.model x d_cosim sim_args=["$ROOT/a.vvp"]\n'
                                                    ".include benches/body.spice\n.end\n")
    text = blocks.inline(tmp_path / "benches" / "top.spice", tmp_path)
    assert f'"{tmp_path}/a.vvp"' in text
    assert "* body" in text and ".include" not in text
    assert text.index(spice.DONE) < text.index(".endc")


def test_deck_that_never_finishes_fails(tmp_path):
    deck = tmp_path / "short.sp"
    deck.write_text("short\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc\n.end\n")
    with pytest.raises(SimulationError, match="stopped"):
        spice.run(deck, tmp_path)


def test_deck_with_an_unknown_vector_fails(tmp_path):
    deck = tmp_path / "wrong.sp"
    deck.write_text(f"wrong\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nprint v(b)\necho \"{spice.DONE}\"\n.endc\n.end\n")
    with pytest.raises(SimulationError):
        spice.run(deck, tmp_path)


def test_settled_level_of_a_known_decay():
    time = np.linspace(0.0, 2e-6, 2001)
    vin = 1.6 + 2e-3 * np.exp(-time / 0.5e-6)
    assert blocks.settled(time, vin, 1.5e-6) == pytest.approx(1.6, abs=1e-9)
    falling = 1.6 - 2e-3 * np.exp(-time / 0.5e-6)
    assert blocks.settled(time, falling, 1.5e-6) == pytest.approx(1.6, abs=1e-9)


def test_settled_level_of_a_steady_or_growing_record():
    time = np.linspace(0.0, 2e-6, 2001)
    assert blocks.settled(time, np.full_like(time, 1.3), 1.5e-6) == pytest.approx(1.3)
    growing = 1.3 + 1e-3 * np.exp(time / 1e-6)
    assert blocks.settled(time, growing, 1.5e-6) == pytest.approx(1.3 + 1e-3 * np.exp(1.5))
