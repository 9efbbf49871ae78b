# Model netlist reading tests

from pathlib import Path

import pytest

from model.netlist import (NetlistError, capacitance_between, follower_roles, number, read_follower,
                           resistance_between, subcircuits)

CASES = Path(__file__).parent / "cases" / "model"


@pytest.mark.parametrize("text, value", [("3.6131e-13", 3.6131e-13), ("10f", 10e-15), ("2k", 2e3), ("1G", 1e9),
                                         ("3meg", 3e6), ("4u", 4e-6), ("0.45u", 0.45e-6), ("5", 5.0)])
def test_numbers_with_their_suffix(text, value):
    assert number(text) == pytest.approx(value)


def test_garbled_number_fails():
    with pytest.raises(NetlistError):
        number("3x")


def test_roles_found_by_connections():
    roles = follower_roles(read_follower(CASES / "cells.spice"))
    names = {role: [device.name for device in devices] for role, devices in roles.items()}
    assert names == {"M1": ["X7"], "M2": ["X3"], "M4": ["X1"], "M3": ["X0"], "Pa": ["X36"], "Po": ["X40"],
                     "Nc": ["X15"]}


def test_continued_line_keeps_its_parameters():
    roles = follower_roles(read_follower(CASES / "cells.spice"))
    assert "ng=4" in roles["Po"][0].parameters
    assert roles["Po"][0].model == "sg13_hv_pmos"


def test_fixture_renames_nets_and_keeps_the_channel_order():
    device = follower_roles(read_follower(CASES / "cells.spice"))["M3"][0]
    line = device.instance("m3", {"fo": "m3_source", "c": "m3_gate", "vss": "0"})
    assert line.startswith("Xm3_X0 m3_source m3_gate 0 m3_source sg13_hv_pmos ")


def test_fixture_without_a_net_fails():
    device = follower_roles(read_follower(CASES / "cells.spice"))["M1"][0]
    with pytest.raises(NetlistError, match="reaches net"):
        device.instance("m1", {"a": "m1_source", "vin": "m1_gate"})


def test_wiring_capacitance_sums_both_orders():
    follower = read_follower(CASES / "cells.spice")
    assert capacitance_between(follower, "vin", "a") == pytest.approx(3.6131e-13 + 1e-15)
    assert capacitance_between(follower, "a", "vin") == pytest.approx(3.6131e-13 + 1e-15)
    assert capacitance_between(follower, "vin", "fo") == 0.0


def test_resistor_between_nets():
    circuit = subcircuits(".subckt x p q\nR1 q_q q 2k\nC1 q 0 10f\n.ends x\n")["x"]
    assert resistance_between(circuit, "q", "q_q") == pytest.approx(2e3)
    with pytest.raises(NetlistError):
        resistance_between(circuit, "p", "q")


def test_missing_sink_fails():
    with pytest.raises(NetlistError, match="Nc"):
        follower_roles(read_follower(CASES / "no_sink.spice"))


def test_device_with_a_wrong_well_fails():
    with pytest.raises(NetlistError, match="X7"):
        follower_roles(read_follower(CASES / "well_on_vdd.spice"))


def test_unterminated_subcircuit_fails():
    with pytest.raises(NetlistError):
        read_follower(CASES / "unterminated.spice")


def test_missing_file_fails(tmp_path):
    with pytest.raises(NetlistError):
        read_follower(tmp_path / "none.spice")


def test_netlist_without_the_follower_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt dac vh vl vin\n.ends dac\n")
    with pytest.raises(NetlistError, match="no follower"):
        read_follower(path)
