# Power-up bench figures

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, crossings, read_table  # noqa: E402

# A gate turns its switch on 0.4 V past its off level: above vss for an NMOS, below vdd for a PMOS.
THRESHOLD = 0.4

PHASES = ["reset", "high", "low", "transfer"]
COLUMNS = (["time", "supply", "vh_current"]
           + [f"{phase}_{side}" for phase in PHASES + ["drive", "share"] for side in ("nmos", "pmos")])
CASES = {"together": "powerup_together.dat", "lag": "powerup_lag.dat"}

# Every switch but the reset must stay off under reset.
HELD_OFF = ["high", "low", "transfer", "drive", "share"]


def above(time, signal, level):
    """Intervals in which a piecewise-linear signal lies above the level."""
    starts = crossings(time, signal, level, rising=True)
    ends = crossings(time, signal, level, rising=False)
    if signal[0] > level:
        starts = [time[0]] + starts
    if signal[-1] > level:
        ends = ends + [time[-1]]
    if len(starts) != len(ends):
        raise MeasureError("unpaired threshold crossings")
    return list(zip(starts, ends))


def gates_on(time, nmos_gate, pmos_gate, supply):
    """Intervals in which a transmission gate conducts through its NMOS or its PMOS."""
    return above(time, nmos_gate, THRESHOLD) + above(time, supply - pmos_gate, THRESHOLD)


def conducting(table, name):
    """Intervals in which the NMOS or the PMOS of a switch conducts."""
    return gates_on(table["time"], table[f"{name}_nmos"], table[f"{name}_pmos"], table["supply"])


def covered(interval_sets, least):
    """Total time covered by at least `least` of the interval sets (each set merged first)."""
    events = []
    for intervals in interval_sets:
        for start, end in merge(intervals):
            events.append((start, 1))
            events.append((end, -1))
    events.sort(key=lambda event: (event[0], event[1]))
    total, depth, since = 0.0, 0, None
    for when, step in events:
        if depth >= least and since is not None:
            total += when - since
        depth += step
        since = when
    return total


def merge(intervals):
    """Union of intervals as a sorted list of disjoint intervals."""
    merged = []
    for start, end in sorted(intervals):
        if merged and start <= merged[-1][1]:
            merged[-1] = (merged[-1][0], max(merged[-1][1], end))
        else:
            merged.append((start, end))
    return merged


def charge(time, current):
    """Charge carried by a current, trapezoidal."""
    return float(np.sum(0.5 * (current[1:] + current[:-1]) * np.diff(time)))


def figures(table):
    """Overlap of the DAC phases, line and share switch on-times and charge drawn from VH, for one run."""
    phases = [conducting(table, phase) for phase in PHASES]
    return {
        "overlap_ns": covered(phases, 2) * 1e9,
        "switch_on_ns": covered([conducting(table, "drive")], 1) * 1e9,
        "share_on_ns": covered([conducting(table, "share")], 1) * 1e9,
        "vh_vl_charge_pc": max(0.0, charge(table["time"], table["vh_current"])) * 1e12,
        "off_gate_max_v": max(gate_drive(table, name) for name in HELD_OFF),
    }


def check_complete(table, supply_level):
    """A record whose supply stops short of its full level is from a run that stopped early."""
    last = float(table["supply"][-1])
    if last < 0.99 * supply_level:
        raise MeasureError(f"the record ends at {table['time'][-1]:.4g} s with the supply at {last:.4g} V "
                           f"of {supply_level:.4g} V, so the run stopped early")


def gate_drive(table, name):
    """Largest turn-on drive of a switch's gates: NMOS gate above vss, PMOS gate below vdd."""
    return float(max(np.max(table[f"{name}_nmos"]), np.max(table["supply"] - table[f"{name}_pmos"])))


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    results = {}
    try:
        if "SIGNOFF_VDD" not in os.environ:
            raise MeasureError("SIGNOFF_VDD, the supply's full level, is not set")
        supply_level = float(os.environ["SIGNOFF_VDD"])
        for case, name in CASES.items():
            path = os.path.join(folder, name)
            print(f"powerup: reading {path}")
            table = read_table(path, COLUMNS)
            check_complete(table, supply_level)
            results[case] = figures(table)
            summary = ", ".join(f"{key} {value:.4g}" for key, value in results[case].items())
            print(f"powerup: {case} ramp: {summary}")
    except MeasureError as error:
        print(f"powerup: measurement failed: {error}", file=sys.stderr)
        return 1
    for key in ("overlap_ns", "switch_on_ns", "share_on_ns", "vh_vl_charge_pc", "off_gate_max_v"):
        print(f"{key} = {max(result[key] for result in results.values()):.6g}")
    for case, result in results.items():
        print(f"overlap_{case}_ns = {result['overlap_ns']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
