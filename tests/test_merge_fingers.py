# Finger merge tests

import pytest

import merge_fingers

NETLIST = """* test
.subckt cell a b c
X1 a g b b sg13_hv_pmos ad=1p pd=2u as=3p ps=4u w=10u l=4u pre_layout=0
X2 b g a b sg13_hv_pmos ad=5p pd=6u as=7p ps=8u w=10u l=4u pre_layout=0
X3 c c c c sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=10u l=4u pre_layout=0
X4 a g b b sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=10u l=2u pre_layout=0
X5 a g b b sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=10u l=4u pre_layout=0
Cw0 a b 1e-15
.ends cell
"""


def devices(text):
    return {line.split()[0]: merge_fingers.parse_device(line) for line in text if line.startswith("X")}


def test_numbers():
    assert merge_fingers.spice_number("25u") == pytest.approx(25e-6)
    assert merge_fingers.spice_number("4.75p") == pytest.approx(4.75e-12)
    assert merge_fingers.spice_number("2meg") == pytest.approx(2e6)
    assert merge_fingers.spice_number("1e-3") == pytest.approx(1e-3)
    with pytest.raises(ValueError):
        merge_fingers.spice_number("u25")


def test_swapped_finger_sums_on_its_side():
    text, read, written, dropped, kept = merge_fingers.merge_netlist(NETLIST.splitlines())
    assert (read, written, dropped, kept) == (5, 3, 1, 0)
    merged = devices(text)["X1"]["parameters"]
    # X2 has drain and source the other way round, so its as joins X1's ad
    assert merge_fingers.spice_number(merged["w"]) == pytest.approx(20e-6)
    assert merged["ng"] == "2"
    assert merge_fingers.spice_number(merged["ad"]) == pytest.approx(1e-12 + 7e-12)
    assert merge_fingers.spice_number(merged["as"]) == pytest.approx(3e-12 + 5e-12)
    assert merge_fingers.spice_number(merged["pd"]) == pytest.approx(2e-6 + 8e-6)
    assert merge_fingers.spice_number(merged["ps"]) == pytest.approx(4e-6 + 6e-6)


def test_other_length_and_model_stay_apart():
    text, _, _, _, _ = merge_fingers.merge_netlist(NETLIST.splitlines())
    found = devices(text)
    assert set(found) == {"X1", "X4", "X5"}
    assert found["X4"]["parameters"]["l"] == "2u"
    assert found["X5"]["model"] == "sg13_hv_nmos"


def test_other_lines_kept_in_place():
    text, _, _, _, _ = merge_fingers.merge_netlist(NETLIST.splitlines())
    assert text[0] == "* test"
    assert "Cw0 a b 1e-15" in text
    assert text[-1] == ".ends cell"


def test_capacitor_kept_in_place():
    lines = NETLIST.splitlines()
    lines.insert(3, "X6 c b cap_cmim l=26u w=26u")
    text, read, written, dropped, kept = merge_fingers.merge_netlist(lines)
    assert (read, written, dropped, kept) == (5, 3, 1, 1)
    assert text[3] == "X6 c b cap_cmim l=26u w=26u"
    assert "X3" not in " ".join(text)


def test_garbled_device_fails():
    with pytest.raises(ValueError):
        merge_fingers.merge_netlist(["X1 a g b sg13_hv_pmos w=1u l=1u", ".ends"])
    with pytest.raises(ValueError):
        merge_fingers.merge_netlist(["X1 a g b b sg13_hv_pmos l=1u", ".ends"])


def test_empty_or_cut_netlist_fails():
    with pytest.raises(ValueError):
        merge_fingers.merge_netlist(["* nothing", ".ends"])
    with pytest.raises(ValueError):
        merge_fingers.merge_netlist(NETLIST.splitlines()[:4])


def test_missing_file_fails(tmp_path):
    assert merge_fingers.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
