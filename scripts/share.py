# Share bench figures

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import schedule  # noqa: E402
import post  # noqa: E402
from measure import MeasureError, report, settle_time, value_at  # noqa: E402
from powerup import covered, gates_on, merge  # noqa: E402

SIDES = ("left", "right")
SIGNALS = ("far", "p2", "drive", "driveb", "share_gate", "share_gateb", "cal_done", "ivdd")
COLUMNS = ["time", "supply", "bus"] + [f"{signal}_{side}" for side in SIDES for signal in SIGNALS]

# Conversions by number from 1, as the figures name them
OPPOSITE = {"off": 2, "on": 6}
SAME = {"off": 4, "on": 8}
OFF_SETTLE = (2, 3, 4)
FIRST = 1
CHARGE = {"off": (2, 3, 4), "on": (6, 7, 8)}

# A fifth p2 may trail its scheduled edge by the bridge and the level shifter, a few ns.
SCHEDULE_SLACK = 20e-9


def side_view(table, side):
    return {signal: table[f"{signal}_{side}"] for signal in SIGNALS} | {"time": table["time"]}


def transfers(view, plan, side):
    """Each conversion's fifth p2 and line connection, checked against the schedule."""
    codes, period = plan["codes"], plan["period"]
    try:
        _, last, connects = post.conversions(view, len(codes))
    except MeasureError as error:
        raise MeasureError(f"the {side} channel: {error}") from error
    for n, (found, planned) in enumerate(zip(last, schedule.last_transfers(codes, period))):
        if not planned <= found <= planned + SCHEDULE_SLACK:
            raise MeasureError(f"the {side} channel's fifth p2 of conversion {n + 1} rises at {found:.5g} s, "
                               f"not at the scheduled {planned:.5g} s")
    return last, connects


def conducting(view, supply, gate, gateb):
    """Merged intervals in which a transmission gate conducts through its NMOS or its PMOS."""
    return merge(gates_on(view["time"], view[gate], view[gateb], supply))


def share_phases(view, supply, plan, side):
    """The share switch's on-intervals, exactly one inside each mode-on conversion and none elsewhere."""
    codes, modes, period = plan["codes"], plan["share_modes"], plan["period"]
    phases = conducting(view, supply, "share_gate", "share_gateb")
    windows = [(e0, e0 + schedule.CONVERSION_CYCLES * period) for e0 in schedule.start_edges(codes, period)]
    found = [0] * len(codes)
    for begin, end in phases:
        inside = [n for n, (first, last) in enumerate(windows) if first <= begin and end <= last]
        if not inside:
            raise MeasureError(f"the {side} share switch conducts from {begin:.5g} to {end:.5g} s, "
                               "outside every conversion")
        n = inside[0]
        if not modes[n]:
            raise MeasureError(f"the {side} share switch conducts in conversion {n + 1}, "
                               "which runs with the mode off")
        found[n] += 1
    expected = [1 if mode else 0 for mode in modes]
    if found != expected:
        raise MeasureError(f"the {side} share switch has phases {found} by conversion, expected {expected}")
    return phases


def integral(time, signal, start, stop):
    """Trapezoidal integral of a signal over a window inside the record."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("the charge window lies outside the record")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, signal)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)))


def channel_figures(table, plan, side, codes):
    """Per conversion: settling, error and remaining step at the far end, and vdd charge."""
    view = side_view(table, side)
    time, far = view["time"], view["far"]
    period = plan["period"]
    last, connects = transfers(view, plan, side)
    slot = schedule.SLOT_CYCLES * period
    rows = []
    for n, (code, start, connect, e0) in enumerate(zip(codes, last, connects,
                                                       schedule.start_edges(codes, period))):
        read = start + schedule.READ_DELAY
        final = value_at(time, far, read)
        charge = integral(time, view["ivdd"], e0, e0 + slot)
        if charge <= 0:
            raise MeasureError(f"the {side} channel draws no vdd charge in conversion {n + 1} "
                               f"({charge:.4g} C), so its meter reads the wrong way or not at all")
        rows.append({
            "settle": settle_time(time, far, start, read, final, schedule.SETTLE_BAND),
            "error": final - schedule.dac_level(code, plan["vl"], plan["vh"]),
            "step": abs(value_at(time, far, connect - schedule.HOLD_DELAY) - final),
            "charge": charge,
        })
    return rows


def figures(table, plan):
    count = len(plan["codes"])
    modes = plan["share_modes"]
    if len(plan["right_codes"]) != count or len(modes) != count:
        raise MeasureError("the plan needs a right code and a mode for every conversion")
    on = [n + 1 for n in range(count) if modes[n]]
    off = [n + 1 for n in range(count) if not modes[n]]
    if on != [5, 6, 7, 8] or off != [1, 2, 3, 4]:
        raise MeasureError("the figures expect the mode off in conversions 1 to 4 and on in 5 to 8")

    codes = {"left": plan["codes"], "right": plan["right_codes"]}
    rows = {side: channel_figures(table, plan, side, codes[side]) for side in SIDES}
    for n in range(count):
        parts = []
        for side in SIDES:
            row = rows[side][n]
            parts.append(f"{side} code {codes[side][n]:2d} settles in {row['settle'] * 1e6:.3f} us, "
                         f"error {row['error'] * 1e3:+.2f} mV, step {row['step'] * 1e3:.1f} mV")
        mode = "on" if modes[n] else "off"
        print(f"share: conversion {n + 1} (mode {mode}): " + "; ".join(parts))
    print("share: conversion 1 starts from the level that each line reached after its calibration, "
          "so of the conversion figures only err_off_mv and the first-conversion figures count it")

    def largest(key, numbers):
        return max(abs(rows[side][n - 1][key]) for side in SIDES for n in numbers)

    supply = table["supply"]
    overlap = 0.0
    for side in SIDES:
        view = side_view(table, side)
        phases = share_phases(view, supply, plan, side)
        line = conducting(view, supply, "drive", "driveb")
        print(f"share: {side} share switch conducts {len(phases)} times, "
              f"{sum(end - begin for begin, end in phases) * 1e6:.3f} us in all")
        overlap += covered([phases, line], 2)

    def charge(numbers):
        return float(np.mean([rows[side][n - 1]["charge"] for side in SIDES for n in numbers]))

    return {
        "settle_on_us": largest("settle", on) * 1e6,
        "err_on_mv": largest("error", on) * 1e3,
        "err_off_mv": largest("error", off) * 1e3,
        "overlap_ns": overlap * 1e9,
        "settle_opposite_off_us": largest("settle", [OPPOSITE["off"]]) * 1e6,
        "settle_opposite_on_us": largest("settle", [OPPOSITE["on"]]) * 1e6,
        "settle_same_off_us": largest("settle", [SAME["off"]]) * 1e6,
        "settle_same_on_us": largest("settle", [SAME["on"]]) * 1e6,
        "settle_off_us": largest("settle", OFF_SETTLE) * 1e6,
        "settle_first_us": largest("settle", [FIRST]) * 1e6,
        "step_first_mv": largest("step", [FIRST]) * 1e3,
        "step_opposite_off_mv": largest("step", [OPPOSITE["off"]]) * 1e3,
        "step_opposite_on_mv": largest("step", [OPPOSITE["on"]]) * 1e3,
        "step_same_off_mv": largest("step", [SAME["off"]]) * 1e3,
        "step_same_on_mv": largest("step", [SAME["on"]]) * 1e3,
        "charge_off_nc": charge(CHARGE["off"]) * 1e9,
        "charge_on_nc": charge(CHARGE["on"]) * 1e9,
    }


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "wave.dat")
    print(f"share: reading {path}")
    return report("share", path, COLUMNS, lambda table: figures(table, schedule.BENCHES["share"]))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
