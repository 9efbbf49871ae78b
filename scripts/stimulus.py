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


def clock_points(stop, codes=(), idle_clock=True, period=schedule.CONVERT_PERIOD):
    """2 MHz until the switch, then the conversion period; low at the switch so no pulse is cut, and low while parked."""
    points = [(0.0, "0")]
    edge = schedule.EDGE
    t = schedule.CAL_PERIOD / 2
    while t + schedule.CAL_PERIOD / 2 <= schedule.SWITCH:
        points += [(t, "0"), (t + edge, "{dvdd}"),
                   (t + schedule.CAL_PERIOD / 2, "{dvdd}"), (t + schedule.CAL_PERIOD / 2 + edge, "0")]
        t += schedule.CAL_PERIOD
    t = schedule.SWITCH + period / 2
    while t < stop:
        if idle_clock or not schedule.clock_parked(codes, t, period):
            points += [(t, "0"), (t + edge, "{dvdd}"), (t + period / 2, "{dvdd}"), (t + period / 2 + edge, "0")]
        t += period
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


def data_changes(codes, period=schedule.CONVERT_PERIOD):
    """start and din changes on the falling edges around their capture edges."""
    half = period / 2
    start, din = [], []
    for e0, code in zip(schedule.start_edges(codes, period), codes):
        start += [(e0 - half, True), (e0 + half, False)]
        for bit in range(5):
            capture = e0 + (3 + 4 * bit) * period
            din.append((capture - half, bool(code >> bit & 1)))
    return start, din


def two_channel_lines(plan, din_left):
    """Each channel's din and the shared share_en, for the share bench."""
    codes, period = plan["codes"], plan["period"]
    if len(plan["right_codes"]) != len(codes) or len(plan["share_modes"]) != len(codes):
        raise ValueError("the share plan needs a right code and a mode for every conversion")
    _, din_right = data_changes(plan["right_codes"], period)
    share_en = schedule.mode_changes(plan["share_modes"], period)
    return [
        f"Vdin_left din_left_source 0 {pwl(step_points(din_left))}\n",
        f"Vdin_right din_right_source 0 {pwl(step_points(din_right))}\n",
        f"Vshare_en share_en_source 0 {pwl(step_points(share_en))}\n",
    ]


def write(name, folder):
    plan = schedule.BENCHES[name]
    codes, period = plan["codes"], plan["period"]
    stop = schedule.stop_time(codes, period)
    start, din = data_changes(codes, period)
    lines = [
        HEADER.format(name=name),
        f".param vl_level={plan['vl']} vh_level={plan['vh']}\n",
        f".csparam tstop={stop:.6e}\n",
        f".csparam tmax={plan['step_limit']:.6e}\n",
        f".csparam truncation={plan['truncation']:g}\n",
        f"Vclk clk_source 0 {pwl(clock_points(stop, codes, plan['idle_clock'], period))}\n",
        f"Vrst rst_n_source 0 {pwl(step_points([(schedule.RELEASE, True)]))}\n",
        f"Vstart start_source 0 {pwl(step_points(start))}\n",
    ]
    if "right_codes" in plan:
        lines += two_channel_lines(plan, din)
    else:
        lines.append(f"Vdin din_source 0 {pwl(step_points(din))}\n")
    path = Path(folder) / f"{name}.spice"
    path.write_text("".join(lines))
    print(f"stimulus: wrote {path} ({len(codes)} conversions at {1e-6 / period:g} MHz, stop {stop * 1e6:.2f} us)")


def main(argv):
    folder = argv[1] if len(argv) > 1 else "benches/stimulus"
    names = argv[2:] or list(schedule.BENCHES)
    unknown = [name for name in names if name not in schedule.BENCHES]
    if unknown:
        print(f"stimulus: no plan named {', '.join(unknown)}; plans are {', '.join(schedule.BENCHES)}", file=sys.stderr)
        return 2
    for name in names:
        write(name, folder)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
