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


HEADER = """* tt
.lib /kit/models/cornerMOShv.lib mos_tt
.option seed=3
.temp 27
.param vdd=3.3
.param dvdd=1.2
"""


@pytest.mark.parametrize("temperature, line", [(-20.0, ".temp -20"), (85, ".temp 85"), (27.5, ".temp 27.5")])
def test_header_takes_the_new_temperature_and_keeps_the_rest(temperature, line):
    text = blocks.header_at(HEADER, temperature)
    lines = text.splitlines()
    assert [entry for entry in lines if entry.startswith(".temp")] == [line]
    assert [entry for entry in lines if not entry.startswith(".temp")] == \
        [entry for entry in HEADER.splitlines() if not entry.startswith(".temp")]


def test_header_temperature_line_in_capitals():
    assert ".temp 85" in blocks.header_at(HEADER.replace(".temp", ".TEMP"), 85).splitlines()


@pytest.mark.parametrize("text", [HEADER.replace(".temp 27\n", ""), HEADER.replace(".temp 27\n", "* .temp 27\n"),
                                  HEADER + ".temp 85\n", HEADER.replace(".temp 27", ".temp 27\n.TEMP 27"), ""])
def test_header_without_exactly_one_temperature_line_fails(text):
    with pytest.raises(SimulationError, match="temp lines"):
        blocks.header_at(text, 85)


@pytest.mark.parametrize("option", [".option temp=50", ".options reltol=1e-4 temp = 50"])
def test_header_with_a_temperature_option_fails(option):
    with pytest.raises(SimulationError, match="option"):
        blocks.header_at(HEADER + option + "\n", 85)


def test_corner_at_another_temperature(tmp_path):
    (tmp_path / "header.spice").write_text(HEADER)
    corner = blocks.Corner(tmp_path, str(tmp_path / "header.spice"), "/cells.spice", 3.3, 27.0)
    hot = corner.at_temperature(85, "drift_hot")
    assert hot.folder == tmp_path / "drift_hot" and hot.temperature == 85.0
    assert (hot.netlist, hot.vdd) == (corner.netlist, corner.vdd)
    assert ".temp 85" in (tmp_path / "drift_hot" / "header.spice").read_text().splitlines()
    assert (tmp_path / "header.spice").read_text() == HEADER


def test_corner_with_a_missing_header_fails(tmp_path):
    corner = blocks.Corner(tmp_path, str(tmp_path / "none.spice"), "/cells.spice", 3.3, 27.0)
    with pytest.raises(SimulationError, match="header"):
        corner.at_temperature(-20, "drift_cold")


def test_window_keeps_the_sweep_points():
    assert blocks.window(0.8, 0.3, (0.4, 1.6, 0.002)) == pytest.approx((0.5, 1.1, 0.002))
    assert blocks.window(0.8011, 0.3, (0.4, 1.6, 0.002)) == pytest.approx((0.5, 1.102, 0.002))
    assert blocks.window(2.35, 0.4, (0.2, 3.4, 0.1)) == pytest.approx((1.9, 2.8, 0.1))


def test_window_stays_inside_the_sweep():
    assert blocks.window(0.5, 0.3, (0.4, 1.6, 0.002)) == pytest.approx((0.4, 0.8, 0.002))
    assert blocks.window(3.3, 0.4, (0.2, 3.4, 0.1)) == pytest.approx((2.9, 3.4, 0.1))


def test_window_off_the_sweep_fails():
    with pytest.raises(SimulationError, match="fewer than four"):
        blocks.window(3.6, 0.3, (0.2, 3.4, 0.1))


class Point:
    vin, a, b, c, fo = 1.6, 2.4, 1.58, 0.78, 1.59


def test_sweeps_around_each_device():
    sweeps = blocks.Sweeps.around(Point, 3.3)
    assert sweeps.vsg["m1"] == pytest.approx((0.5, 1.1, 0.002))
    assert sweeps.vsg["m2"] == pytest.approx((0.52, 1.12, 0.002))
    assert sweeps.vsg["m4"] == pytest.approx((0.5, 1.1, 0.002))
    assert sweeps.vsg["m3"] == pytest.approx((0.51, 1.11, 0.002))
    assert sweeps.vsd["m1"] == pytest.approx((2.0, 2.8, 0.1))
    assert sweeps.vsd["m3"] == pytest.approx((1.1, 2.0, 0.1))
    expected = {"pa": (2.0, 2.8, 0.01), "po": (1.19, 1.99, 0.01), "nc": (0.38, 1.18, 0.01), "trim": (1.18, 1.98, 0.01)}
    for name, sweep in expected.items():
        assert sweeps.drain[name] == pytest.approx(sweep)
    assert not sweeps.gate_shift


def fixture_roles():
    from model.netlist import Device
    device = Device("m0", "d", "g", "s", "b", "sg13_hv_pmos", "w=1u l=1u")
    nets = {"M1": ("vss", "vin", "a", "a"), "M2": ("b", "b", "a", "a"), "M3": ("vss", "c", "fo", "fo"),
            "M4": ("c", "c", "b", "b"), "Pa": ("a", "vbp", "vdd", "vdd"), "Po": ("fo", "vbp", "vdd", "vdd"),
            "Nc": ("c", "vbn", "vss", "vss")}
    return {role: [Device(device.name, *connection, device.model, device.parameters)] for role, connection in nets.items()}


def test_whole_sweeps_give_the_full_decks(tmp_path):
    corner = blocks.Corner(tmp_path, "/header.spice", "/cells.spice", 3.3, 27.0)
    pairs = blocks.pairs_deck(corner, fixture_roles()).read_text()
    assert "dc Vm1_sg 0.4 1.6 0.002 Vm1_sd 0.2 3.4 0.1" in pairs
    assert "dc Vm2 0.4 1.6 0.002" in pairs
    sources = blocks.sources_deck(corner, fixture_roles(), {"vbp": 2.3, "vbn": 0.9}).read_text()
    assert "dc Vpa_drain 1 3.25 0.01" in sources and "dc Vnc_drain 0.05 1.6 0.01" in sources
    assert sources.count("dc Vtrim_out 0.3 2.2 0.01") == 14
    assert "gate shift 1 mV" in sources


def test_narrow_sweeps_give_narrow_decks_without_the_gate_shift(tmp_path):
    corner = blocks.Corner(tmp_path, "/header.spice", "/cells.spice", 3.3, 27.0)
    sweeps = blocks.Sweeps.around(Point, 3.3)
    pairs = blocks.pairs_deck(corner, fixture_roles(), sweeps).read_text()
    assert "dc Vm1_sg 0.5 1.1 0.002 Vm1_sd 2 2.8 0.1" in pairs
    assert "dc Vm3_sg 0.51 1.11 0.002 Vm3_sd 1.1 2 0.1" in pairs
    sources = blocks.sources_deck(corner, fixture_roles(), {"vbp": 2.3, "vbn": 0.9}, sweeps).read_text()
    assert "dc Vpa_drain 2 2.8 0.01" in sources
    assert sources.count("dc Vtrim_out 1.18 1.98 0.01") == 7
    assert "gate shift 1 mV" not in sources


def write_sources(folder, count):
    for name in ("pa", "po", "nc", "trim_base") + tuple(f"trim_{group}" for group in blocks.TRIM_GROUPS):
        for index in range(count):
            (folder / f"{name}_{index}.dat").write_text(f" voltage current\n 1.0 {1e-6 + index * 1e-8}\n"
                                                        f" 1.1 {1.1e-6 + index * 1e-8}\n")


def test_sources_without_the_gate_shift_carry_none(tmp_path):
    write_sources(tmp_path, 1)
    sweeps = blocks.Sweeps.around(Point, 3.3)
    _, curves = blocks.read_sources(tmp_path, "switch_ohm = 170\n", sweeps)
    assert curves["pa"][1] == pytest.approx([1e-6, 1.1e-6]) and curves["pa"][2] is None


def test_sources_with_the_gate_shift_need_both_sweeps(tmp_path):
    write_sources(tmp_path, 1)
    with pytest.raises(SimulationError):
        blocks.read_sources(tmp_path, "switch_ohm = 170\n")
    write_sources(tmp_path, 2)
    _, curves = blocks.read_sources(tmp_path, "switch_ohm = 170\n")
    assert curves["nc"][2] == pytest.approx([1.01e-6, 1.11e-6])
