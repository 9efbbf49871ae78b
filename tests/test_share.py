# Share bench figure tests

import math
import os
from pathlib import Path

import numpy as np
import pytest
from conftest import run_script

import schedule
import share
from measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "share.py"
CASES = ROOT / "tests" / "cases" / "share"

PLAN = schedule.BENCHES["share"]
PERIOD = PLAN["period"]
SUPPLY = 3.3
DVDD = 1.2
EDGE = 2e-9
DELAY = 3e-9
CAL_PULSE = 7e-6
CAL_DONE = 18.25e-6
SHARE_TAU = 30e-9
COARSE = 200e-9
FINE = 25e-9
DEFAULTS = {
    "tau": {"left": 100e-9, "right": 100e-9},
    "error": {("left", "off"): 1e-3, ("right", "off"): -1e-3, ("left", "on"): 1e-3, ("right", "on"): -1e-3},
    "current": {("left", "off"): 55e-6, ("right", "off"): 55e-6, ("left", "on"): 55e-6, ("right", "on"): 55e-6},
}


def edge_time(n, cycle):
    """A controller output edge: the clock edge E(cycle) of conversion n plus the shifter's delay."""
    return schedule.start_edges(PLAN["codes"])[n] + cycle * PERIOD + DELAY


def pulses(time, windows, high):
    """A level that is high inside each (rise, fall) window, with 2 ns linear edges."""
    level = np.zeros_like(time)
    for rise, fall in windows:
        up = np.clip((time - rise) / EDGE, 0, 1)
        down = np.clip((time - fall) / EDGE, 0, 1)
        level = np.maximum(level, high * (up - down))
    return level


def mode(n):
    return "on" if PLAN["share_modes"][n] else "off"


class Record:
    """A share bench record with every event at a known time and every level known."""

    def __init__(self, tau=None, error=None, current=None, share_windows=None, cal_share=False):
        self.tau = DEFAULTS["tau"] | (tau or {})
        self.error = DEFAULTS["error"] | (error or {})
        self.current = DEFAULTS["current"] | (current or {})
        self.count = len(PLAN["codes"])
        self.codes = {"left": PLAN["codes"], "right": PLAN["right_codes"]}
        self.share_windows = share_windows or {
            side: [(edge_time(n, 2), edge_time(n, 20)) for n in range(self.count) if PLAN["share_modes"][n]]
            for side in share.SIDES}
        if cal_share:
            self.share_windows = {side: [(10e-6, 10.5e-6)] + windows for side, windows in self.share_windows.items()}
        self.stop = schedule.stop_time(PLAN["codes"])
        self.time = self.grid()
        self.table = self.build()

    def events(self):
        """Every edge of every logic line, for the time grid."""
        times = [CAL_PULSE, CAL_PULSE + PERIOD, CAL_DONE]
        for n in range(self.count):
            times += [edge_time(n, cycle) for cycle in (1, 5, 6, 9, 10, 13, 14, 17, 18, 21, 23)]
        for windows in self.share_windows.values():
            for window in windows:
                times += list(window)
        return times

    def grid(self):
        """Coarse points, fine points while the lines settle, and both corners of every edge."""
        points = [np.arange(0.0, self.stop, COARSE), [self.stop]]
        for n in range(self.count):
            connect = edge_time(n, 23) + EDGE / 2
            points.append(np.arange(connect, connect + 1.2e-6, FINE))
        for when in self.events():
            points.append([when, when + EDGE])
        # The supply current steps at the fifth start, exactly between two charge windows.
        change = schedule.start_edges(PLAN["codes"])[4]
        points.append([change, change + 1e-12])
        time = np.unique(np.concatenate(points))
        return time[time <= self.stop]

    def final(self, side, n):
        return schedule.dac_level(self.codes[side][n], PLAN["vl"], PLAN["vh"]) + self.error[(side, mode(n))]

    def held_levels(self):
        """Each line's level just before it connects, for every conversion."""
        held = {side: [] for side in share.SIDES}
        level = {side: 0.0 for side in share.SIDES}
        for n in range(self.count):
            if PLAN["share_modes"][n]:
                mean = 0.5 * (level["left"] + level["right"])
                level = {side: mean for side in share.SIDES}
            for side in share.SIDES:
                held[side].append(level[side])
                level[side] = self.final(side, n)
        return held

    def far(self, side):
        time = self.time
        far = np.zeros_like(time)
        previous = 0.0
        held = self.held_levels()
        for n in range(self.count):
            if PLAN["share_modes"][n]:
                begin = edge_time(n, 2)
                decay = np.exp(-np.maximum(time - begin, 0.0) / SHARE_TAU)
                sharing = held[side][n] + (previous - held[side][n]) * decay
                far = np.where(time > begin, sharing, far)
            connect = edge_time(n, 23) + EDGE / 2
            final = self.final(side, n)
            decay = np.exp(-np.maximum(time - connect, 0.0) / self.tau[side])
            settling = final + (held[side][n] - final) * decay
            far = np.where(time > connect, settling, far)
            previous = final
        return far

    def build(self):
        time = self.time
        supply = np.full_like(time, SUPPLY)
        table = {"time": time, "supply": supply, "bus": np.full_like(time, 1.6)}
        starts = schedule.start_edges(PLAN["codes"])
        for side in share.SIDES:
            p2 = [(CAL_PULSE, CAL_PULSE + PERIOD)]
            drive = []
            for n in range(self.count):
                p2 += [(edge_time(n, cycle), edge_time(n, cycle + 1)) for cycle in (5, 9, 13, 17)]
                ends = edge_time(n + 1, 0) if n + 1 < self.count else self.stop + 1e-6
                p2.append((edge_time(n, 21), ends))
                reopen = edge_time(n + 1, 1) if n + 1 < self.count else self.stop + 1e-6
                drive.append((edge_time(n, 23), reopen))
            table[f"far_{side}"] = self.far(side)
            table[f"p2_{side}"] = pulses(time, p2, SUPPLY)
            table[f"drive_{side}"] = pulses(time, drive, SUPPLY)
            table[f"driveb_{side}"] = supply - table[f"drive_{side}"]
            table[f"share_gate_{side}"] = pulses(time, self.share_windows[side], SUPPLY)
            table[f"share_gateb_{side}"] = supply - table[f"share_gate_{side}"]
            table[f"cal_done_{side}"] = pulses(time, [(CAL_DONE, self.stop + 1e-6)], DVDD)
            table[f"ivdd_{side}"] = np.where(time <= starts[4], self.current[(side, "off")],
                                             self.current[(side, "on")])
        return table

    def settle(self, side, n):
        """Known settling time from the fifth p2's midpoint to the band."""
        step = abs(self.held_levels()[side][n] - self.final(side, n))
        if step <= schedule.SETTLE_BAND:
            return 0.0
        return 2 * PERIOD + self.tau[side] * math.log(step / schedule.SETTLE_BAND)

    def step(self, side, n):
        return abs(self.held_levels()[side][n] - self.final(side, n))


def write(name, table, rows=None):
    """wrdata layout: a header of column names, then one row a time point, the first rows only if given."""
    CASES.mkdir(parents=True, exist_ok=True)
    path = CASES / name
    rows = np.column_stack([table[column] for column in share.COLUMNS])[:rows]
    lines = [" ".join(share.COLUMNS)] + [" ".join(f"{value:.9g}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    print(f"test_share: wrote {path} ({len(rows)} rows)")
    return path


def run(path):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    return run_script("test_share", SCRIPT, path, env)


def largest(record, key, conversions):
    return max(getattr(record, key)(side, n - 1) for side in share.SIDES for n in conversions)


def test_known_record_from_the_script():
    record = Record(tau={"left": 100e-9, "right": 150e-9}, error={("right", "on"): -2.5e-3},
                    current={("left", "on"): 110e-6, ("right", "on"): 110e-6})
    result, figures = run(write("known.dat", record.table))
    assert result.returncode == 0, result.stderr
    for name, conversions in (("settle_opposite_off_us", [2]), ("settle_opposite_on_us", [6]),
                              ("settle_same_off_us", [4]), ("settle_same_on_us", [8]),
                              ("settle_off_us", [2, 3, 4]), ("settle_on_us", [5, 6, 7, 8])):
        assert figures[name] == pytest.approx(largest(record, "settle", conversions) * 1e6, rel=0.01), name
    assert figures["settle_first_us"] == pytest.approx(largest(record, "settle", [1]) * 1e6, rel=0.01)
    for name, conversions in (("step_opposite_off_mv", [2]), ("step_opposite_on_mv", [6]),
                              ("step_same_off_mv", [4]), ("step_same_on_mv", [8]), ("step_first_mv", [1])):
        assert figures[name] == pytest.approx(largest(record, "step", conversions) * 1e3, rel=1e-3), name
    assert figures["err_off_mv"] == pytest.approx(1.0, abs=0.01)
    assert figures["err_on_mv"] == pytest.approx(2.5, abs=0.01)
    assert figures["overlap_ns"] == 0.0
    slot = schedule.SLOT_CYCLES * PERIOD
    assert figures["charge_off_nc"] == pytest.approx(55e-6 * slot * 1e9, rel=1e-3)
    assert figures["charge_on_nc"] == pytest.approx(110e-6 * slot * 1e9, rel=1e-3)


def test_sharing_halves_the_opposite_step():
    # Conversion 6 shares a 1.301 V and a 1.880 V line, so each has half the step left; in conversion 8
    # both lines rise from 1.300 V, so sharing leaves the whole step.
    figures = share.figures(Record().table, PLAN)
    whole = 31 * 0.6 / 32 * 1e3
    assert figures["step_opposite_off_mv"] == pytest.approx(whole, abs=0.01)
    assert figures["step_opposite_on_mv"] == pytest.approx(whole / 2 + 1.0, abs=0.01)
    assert figures["step_same_on_mv"] == pytest.approx(whole + 1.0, abs=0.01)
    assert figures["settle_opposite_on_us"] < figures["settle_opposite_off_us"]


@pytest.mark.parametrize("slow", ["left", "right"])
def test_slower_line_is_the_worst_in_either_order(slow):
    tau = {"left": 100e-9, "right": 100e-9}
    tau[slow] = 200e-9
    record = Record(tau=tau)
    figures = share.figures(record.table, PLAN)
    # Conversion 2: the left line rises and the right one falls, the same step each.
    expected = record.settle(slow, 1)
    fast = record.settle("right" if slow == "left" else "left", 1)
    assert expected > fast * 1.3
    assert figures["settle_opposite_off_us"] == pytest.approx(expected * 1e6, rel=0.01)


@pytest.mark.parametrize("slow", ["left", "right"])
def test_first_conversion_takes_the_slower_line_in_either_order(slow):
    # Both lines start conversion 1 from 0 V here, the left one toward code 0 and the right one toward 31.
    tau = {"left": 100e-9, "right": 100e-9}
    tau[slow] = 180e-9
    record = Record(tau=tau)
    figures = share.figures(record.table, PLAN)
    expected = record.settle(slow, 0)
    other = record.settle("right" if slow == "left" else "left", 0)
    assert expected > other * 1.3
    assert figures["settle_first_us"] == pytest.approx(expected * 1e6, rel=0.01)
    assert figures["step_first_mv"] == pytest.approx(schedule.dac_level(31, PLAN["vl"], PLAN["vh"]) * 1e3 - 1.0,
                                                      abs=0.01)


@pytest.mark.parametrize("worse", ["left", "right"])
def test_larger_error_is_kept_with_its_size_in_either_order(worse):
    other = "right" if worse == "left" else "left"
    error = {(worse, "off"): -4e-3, (other, "off"): 1.5e-3, (worse, "on"): 3e-3, (other, "on"): -0.5e-3}
    figures = share.figures(Record(error=error).table, PLAN)
    assert figures["err_off_mv"] == pytest.approx(4.0, abs=0.01)
    assert figures["err_on_mv"] == pytest.approx(3.0, abs=0.01)


def test_settling_counts_from_the_fifth_transfer():
    # A line that connects at E23 starts 250 ns after the fifth p2, and a tau of 100 ns against 200 ns
    # moves the figure by a factor near 2.
    short = share.figures(Record(tau={"left": 100e-9, "right": 100e-9}).table, PLAN)
    long = share.figures(Record(tau={"left": 200e-9, "right": 200e-9}).table, PLAN)
    step = 31 * 0.6 / 32
    assert short["settle_opposite_off_us"] == pytest.approx((2 * PERIOD + 100e-9 * math.log(step / 6e-3)) * 1e6,
                                                             rel=0.01)
    assert long["settle_opposite_off_us"] - 2 * PERIOD * 1e6 == pytest.approx(
        2 * (short["settle_opposite_off_us"] - 2 * PERIOD * 1e6), rel=0.01)


def test_charge_per_conversion_of_both_channels():
    current = {("left", "off"): 40e-6, ("right", "off"): 60e-6, ("left", "on"): 100e-6, ("right", "on"): 20e-6}
    figures = share.figures(Record(current=current).table, PLAN)
    slot = schedule.SLOT_CYCLES * PERIOD
    assert figures["charge_off_nc"] == pytest.approx(50e-6 * slot * 1e9, rel=1e-3)
    assert figures["charge_on_nc"] == pytest.approx(60e-6 * slot * 1e9, rel=1e-3)


def test_meter_that_reads_backwards_fails():
    current = {key: -55e-6 for key in DEFAULTS["current"]}
    with pytest.raises(MeasureError, match="charge"):
        share.figures(Record(current=current).table, PLAN)


def test_overlap_of_share_and_line_switch_is_found():
    # The left share phase of conversion 7 stays on 40 ns past the rise of drive.
    windows = {side: [(edge_time(n, 2), edge_time(n, 20)) for n in range(4, 8)] for side in share.SIDES}
    windows["left"][2] = (edge_time(6, 2), edge_time(6, 23) + 40e-9)
    record = Record(share_windows=windows)
    path = write("overlap.dat", record.table)
    result, figures = run(path)
    assert result.returncode == 0, result.stderr
    # Each gate conducts from 0.4 V of its 3.3 V edge, so the overlap gains 2 ns x (1 - 0.8 / 3.3).
    assert figures["overlap_ns"] == pytest.approx(40.0 + 2.0 * (1 - 0.8 / 3.3), abs=0.01)


def test_share_phase_in_mode_off_fails():
    windows = {side: [(edge_time(n, 2), edge_time(n, 20)) for n in range(4, 8)] for side in share.SIDES}
    windows["right"].insert(0, (edge_time(2, 2), edge_time(2, 20)))
    path = write("mode_off_phase.dat", Record(share_windows=windows).table)
    result, figures = run(path)
    assert result.returncode == 1
    assert "mode off" in result.stderr
    assert figures == {}


def test_missing_share_phase_fails():
    windows = {side: [(edge_time(n, 2), edge_time(n, 20)) for n in range(4, 8)] for side in share.SIDES}
    del windows["left"][1]
    with pytest.raises(MeasureError, match="phases"):
        share.figures(Record(share_windows=windows).table, PLAN)


def test_share_phase_during_calibration_fails():
    with pytest.raises(MeasureError, match="outside every conversion"):
        share.figures(Record(cal_share=True).table, PLAN)


def test_missing_transfer_fails():
    table = Record().table
    table["p2_right"] = np.where(table["time"] > edge_time(7, 20), 0.0, table["p2_right"])
    with pytest.raises(MeasureError, match="transfer phases"):
        share.figures(table, PLAN)


def test_transfer_off_its_schedule_fails():
    table = Record().table
    table["time"] = table["time"] + 2 * PERIOD
    with pytest.raises(MeasureError, match="scheduled"):
        share.figures(table, PLAN)


def test_missing_column_fails():
    path = write("missing_column.dat", Record().table, rows=20)
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace("ivdd_right", "ivdd_spare")
    path.write_text("\n".join(lines) + "\n")
    result, figures = run(path)
    assert result.returncode == 1
    assert "ivdd_right" in result.stderr
    assert figures == {}


def test_garbled_record_fails():
    path = write("garbled.dat", Record().table, rows=20)
    lines = path.read_text().splitlines()
    lines[10] = lines[10].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    result, figures = run(path)
    assert result.returncode == 1
    assert "not numbers" in result.stderr
    assert figures == {}


def test_missing_record_fails(tmp_path):
    result, figures = run(tmp_path / "wave.dat")
    assert result.returncode == 1
    assert figures == {}
