# Power-up figure tests

import os
from pathlib import Path

import numpy as np
import pytest
from conftest import run_script

import powerup

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "powerup.py"
CASES = ROOT / "tests" / "cases" / "powerup"

SUPPLY = 3.3
STOP = 1000e-9
EDGE = 2e-9


def pulse(time, start, stop, low, high):
    """Level that moves from low to high with its edge midpoint at start, and back at stop."""
    rising = np.clip((time - start) / EDGE + 0.5, 0, 1)
    falling = np.clip((time - stop) / EDGE + 0.5, 0, 1)
    return low + (high - low) * (rising - falling)


def record(nmos=None, pmos=None, current=None):
    """Columns of one run; nmos and pmos map a switch to its on window in seconds."""
    # Samples sit only at the edge corners, as the waveforms are linear between them.
    windows = list((nmos or {}).values()) + list((pmos or {}).values())
    if current is not None:
        windows.append(current[1:])
    corners = {0.0, STOP}
    for window in windows:
        for when in window:
            corners.update({when - EDGE / 2, when + EDGE / 2})
    time = np.array(sorted(corners))
    table = {"time": time, "supply": np.full_like(time, SUPPLY), "vh_current": np.zeros_like(time)}
    for name in powerup.PHASES + ["drive", "share"]:
        table[f"{name}_nmos"] = np.zeros_like(time)
        table[f"{name}_pmos"] = np.full_like(time, SUPPLY)
    # An NMOS gate swings 0 to 0.8 V and a PMOS gate 3.3 to 2.5 V, so 0.4 V is each edge's midpoint.
    for name, (start, stop) in (nmos or {}).items():
        table[f"{name}_nmos"] = pulse(time, start, stop, 0.0, 0.8)
    for name, (start, stop) in (pmos or {}).items():
        table[f"{name}_pmos"] = pulse(time, start, stop, SUPPLY, SUPPLY - 0.8)
    if current is not None:
        level, start, stop = current
        table["vh_current"] = pulse(time, start, stop, 0.0, level)
    return table


def write(folder, name, table):
    folder.mkdir(parents=True, exist_ok=True)
    names = powerup.COLUMNS
    lines = [" ".join(names)]
    lines += [" ".join(f"{table[column][k]:.6e}" for column in names) for k in range(len(table["time"]))]
    (folder / name).write_text("\n".join(lines) + "\n")


def write_case(case, together, lag):
    folder = CASES / case
    print(f"test_powerup: writing {folder}")
    write(folder, powerup.CASES["together"], together)
    write(folder, powerup.CASES["lag"], lag)
    return folder


def run(folder, supply=SUPPLY):
    env = dict(os.environ)
    env.pop("SIGNOFF_VDD", None)
    if supply is not None:
        env["SIGNOFF_VDD"] = str(supply)
    return run_script("test_powerup", SCRIPT, folder, env)


def test_known_overlap():
    quiet = record()
    table = record(nmos={"reset": (100e-9, 300e-9), "high": (270e-9, 500e-9)})
    result, figures = run(write_case("known_overlap", table, quiet))
    assert result.returncode == 0, result.stderr
    assert figures["overlap_ns"] == pytest.approx(30.0, abs=0.01)
    assert figures["switch_on_ns"] == 0
    assert figures["share_on_ns"] == 0


def test_overlap_through_a_pmos_gate():
    table = record(nmos={"low": (100e-9, 300e-9)}, pmos={"transfer": (250e-9, 600e-9)})
    assert powerup.figures(table)["overlap_ns"] == pytest.approx(50.0, abs=0.01)


def test_one_phase_through_both_gates_counts_once():
    table = record(nmos={"transfer": (100e-9, 300e-9)}, pmos={"transfer": (150e-9, 350e-9)})
    assert powerup.figures(table)["overlap_ns"] == 0


def test_three_phases():
    table = record(nmos={"reset": (100e-9, 300e-9), "high": (200e-9, 400e-9), "low": (250e-9, 350e-9)})
    assert powerup.figures(table)["overlap_ns"] == pytest.approx(150.0, abs=0.01)


def test_worst_case_in_both_orders():
    short = record(nmos={"reset": (100e-9, 300e-9), "low": (280e-9, 400e-9)})
    long = record(nmos={"reset": (100e-9, 300e-9), "low": (250e-9, 400e-9)})
    for case, together, lag in (("longer_lagging", short, long), ("longer_together", long, short)):
        result, figures = run(write_case(case, together, lag))
        assert result.returncode == 0, result.stderr
        assert figures["overlap_ns"] == pytest.approx(50.0, abs=0.01)
    assert figures["overlap_together_ns"] == pytest.approx(50.0, abs=0.01)
    assert figures["overlap_lag_ns"] == pytest.approx(20.0, abs=0.01)


def test_no_overlap_is_zero():
    table = record(nmos={"reset": (100e-9, 300e-9), "high": (310e-9, 500e-9), "transfer": (600e-9, 700e-9)})
    result, figures = run(write_case("no_overlap", table, record()))
    assert result.returncode == 0, result.stderr
    assert figures["overlap_ns"] == 0.0
    assert figures["vh_vl_charge_pc"] == 0.0


def test_switch_on_time():
    table = record(nmos={"drive": (400e-9, 440e-9)}, pmos={"drive": (430e-9, 460e-9)})
    assert powerup.figures(table)["switch_on_ns"] == pytest.approx(60.0, abs=0.01)


def test_share_on_time():
    table = record(nmos={"share": (400e-9, 440e-9)}, pmos={"share": (430e-9, 460e-9)})
    assert powerup.figures(table)["share_on_ns"] == pytest.approx(60.0, abs=0.01)
    assert powerup.figures(table)["switch_on_ns"] == 0


def test_share_on_time_kept_apart_from_the_line_switch():
    table = record(nmos={"drive": (100e-9, 200e-9), "share": (500e-9, 530e-9)})
    figures = powerup.figures(table)
    assert figures["switch_on_ns"] == pytest.approx(100.0, abs=0.01)
    assert figures["share_on_ns"] == pytest.approx(30.0, abs=0.01)
    assert figures["overlap_ns"] == 0


def test_share_on_time_worst_in_both_orders():
    short = record(pmos={"share": (300e-9, 320e-9)})
    long = record(nmos={"share": (300e-9, 370e-9)})
    for case, together, lag in (("share_longer_lagging", short, long), ("share_longer_together", long, short)):
        result, figures = run(write_case(case, together, lag))
        assert result.returncode == 0, result.stderr
        assert figures["share_on_ns"] == pytest.approx(70.0, abs=0.01)
        assert figures["switch_on_ns"] == 0
        assert figures["off_gate_max_v"] == pytest.approx(0.8, abs=1e-6)


def test_largest_off_gate_drive():
    table = record(nmos={"reset": (100e-9, 300e-9), "low": (500e-9, 600e-9)}, pmos={"drive": (700e-9, 800e-9)})
    table["high_nmos"] = np.full_like(table["time"], 0.1)
    table["drive_pmos"] = np.minimum(table["drive_pmos"], SUPPLY - 0.3)
    table["low_nmos"] = 0.25 * table["low_nmos"]
    assert powerup.figures(table)["off_gate_max_v"] == pytest.approx(0.8, abs=1e-9)
    table["drive_pmos"] = np.full_like(table["time"], SUPPLY - 0.3)
    assert powerup.figures(table)["off_gate_max_v"] == pytest.approx(0.3, abs=1e-9)
    table["share_nmos"] = np.full_like(table["time"], 0.35)
    assert powerup.figures(table)["off_gate_max_v"] == pytest.approx(0.35, abs=1e-9)
    table["share_pmos"] = np.full_like(table["time"], SUPPLY - 0.38)
    assert powerup.figures(table)["off_gate_max_v"] == pytest.approx(0.38, abs=1e-9)


def test_charge_from_vh():
    table = record(current=(1e-3, 100e-9, 200e-9))
    assert powerup.figures(table)["vh_vl_charge_pc"] == pytest.approx(100.0, rel=0.01)


def test_missing_file_fails():
    folder = write_case("missing_lag", record(), record())
    (folder / powerup.CASES["lag"]).unlink()
    result, figures = run(folder)
    assert result.returncode != 0
    assert figures == {}


def edit_line(path, index, old, new):
    """Replace the first old with new in one line of a case file."""
    lines = path.read_text().splitlines()
    lines[index] = lines[index].replace(old, new, 1)
    path.write_text("\n".join(lines) + "\n")


def test_garbled_file_fails():
    folder = write_case("garbled", record(), record())
    edit_line(folder / powerup.CASES["together"], 2, "e", "x")
    result, figures = run(folder)
    assert result.returncode != 0
    assert figures == {}


def test_missing_column_fails():
    folder = write_case("missing_column", record(), record())
    edit_line(folder / powerup.CASES["lag"], 0, "drive_pmos", "drive_gate")
    result, figures = run(folder)
    assert result.returncode != 0
    assert figures == {}


def test_missing_share_columns_fail():
    # A record from the bench as it was before the share switch: no share gate columns at all.
    folder = write_case("missing_share", record(), record())
    for name in powerup.CASES.values():
        path = folder / name
        lines = [line.split() for line in path.read_text().splitlines()]
        keep = [k for k, column in enumerate(lines[0]) if not column.startswith("share_")]
        path.write_text("\n".join(" ".join(line[k] for k in keep) for line in lines) + "\n")
    result, figures = run(folder)
    assert result.returncode != 0
    assert "share_nmos" in result.stderr
    assert figures == {}


def test_run_stopped_early_fails():
    # A record that ends a quarter of the way up a ramp, as a run stopped by the simulator leaves it.
    folder = write_case("stopped_early", record(), record())
    path = folder / powerup.CASES["lag"]
    lines = path.read_text().splitlines()
    names = lines[0].split()
    rows = []
    for line in lines[1:]:
        values = dict(zip(names, line.split()))
        values["supply"] = f"{float(values['time']) / STOP * SUPPLY * 0.25:.6e}"
        rows.append(" ".join(values[name] for name in names))
    path.write_text("\n".join([lines[0]] + rows) + "\n")
    result, figures = run(folder)
    assert result.returncode != 0
    assert figures == {}


def test_supply_level_unset_fails():
    folder = write_case("supply_unset", record(), record())
    result, figures = run(folder, supply=None)
    assert result.returncode != 0
    assert figures == {}
