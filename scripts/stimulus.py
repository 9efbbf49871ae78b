# Bench stimulus writer

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import schedule  # noqa: E402

HEADER = "* Stimulus of the {name} bench, written by scripts/stimulus.py from scripts/schedule.py; do not edit\n"


def pwl(points):
    """PWL text from (time, level) pairs, level as a SPICE expression, eight pairs a line."""
    pairs = [f"{t * 1e9:.4f}n {level}" for t, level in points]
    rows = [" ".join(pairs[k:k + 8]) for k in range(0, len(pairs), 8)]
    return "pwl(" + "\n+ ".join(rows) + ")"


def clock_points(stop, codes=(), idle_clock=True):
    """2 MHz until the switch, then 8 MHz; low at the switch so no pulse is cut, and low while parked."""
    points = [(0.0, "0")]
    edge = schedule.EDGE
    t = schedule.CAL_PERIOD / 2
    while t + schedule.CAL_PERIOD / 2 <= schedule.SWITCH:
        points += [(t, "0"), (t + edge, "{dvdd}"),
                   (t + schedule.CAL_PERIOD / 2, "{dvdd}"), (t + schedule.CAL_PERIOD / 2 + edge, "0")]
        t += schedule.CAL_PERIOD
    t = schedule.SWITCH + schedule.CONVERT_PERIOD / 2
    while t < stop:
        if idle_clock or not schedule.clock_parked(codes, t):
            points += [(t, "0"), (t + edge, "{dvdd}"),
                       (t + schedule.CONVERT_PERIOD / 2, "{dvdd}"), (t + schedule.CONVERT_PERIOD / 2 + edge, "0")]
        t += schedule.CONVERT_PERIOD
    return points


def step_points(changes):
    """Level changes with real edges, from (time, high) pairs."""
    points = [(0.0, "0")]
    level = "0"
    for t, high in changes:
        new = "{dvdd}" if high else "0"
        if new != level:
            points += [(t, level), (t + schedule.EDGE, new)]
            level = new
    return points


def data_changes(codes):
    """start and din changes on the falling edges around their capture edges."""
    half = schedule.CONVERT_PERIOD / 2
    start, din = [], []
    for e0, code in zip(schedule.start_edges(codes), codes):
        start += [(e0 - half, True), (e0 + half, False)]
        for bit in range(5):
            capture = e0 + (3 + 4 * bit) * schedule.CONVERT_PERIOD
            din.append((capture - half, bool(code >> bit & 1)))
    return start, din


def write(name, folder):
    plan = schedule.BENCHES[name]
    codes = plan["codes"]
    stop = schedule.stop_time(codes)
    start, din = data_changes(codes)
    lines = [
        HEADER.format(name=name),
        f".param vl_level={plan['vl']} vh_level={plan['vh']}\n",
        f".csparam tstop={stop:.6e}\n",
        f"Vclk clk_source 0 {pwl(clock_points(stop, codes, plan['idle_clock']))}\n",
        f"Vrst rst_n_source 0 {pwl(step_points([(schedule.RELEASE, True)]))}\n",
        f"Vstart start_source 0 {pwl(step_points(start))}\n",
        f"Vdin din_source 0 {pwl(step_points(din))}\n",
    ]
    path = Path(folder) / f"{name}.spice"
    path.write_text("".join(lines))
    print(f"stimulus: wrote {path} ({len(codes)} conversions, stop {stop * 1e6:.2f} us)")


if __name__ == "__main__":
    folder = sys.argv[1] if len(sys.argv) > 1 else "benches/stimulus"
    for bench in schedule.BENCHES:
        write(bench, folder)
