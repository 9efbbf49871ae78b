# Channel bench figures

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import numpy as np  # noqa: E402

import schedule  # noqa: E402
from measure import (MeasureError, crossings, mean_between, report,  # noqa: E402
                     settle_time, value_at, worst)

COLUMNS = ["time", "far", "vin", "fo", "p2", "drive", "half", "cal_done", "rst_n", "ivdd",
           "trim4", "trim3", "trim2", "trim1", "trim0"]


def logic_level(signal):
    return 0.5 * float(signal.max())


def conversions(table, count):
    """Calibration end, the start of each last transfer, and each line connection."""
    time = table["time"]
    done = crossings(time, table["cal_done"], logic_level(table["cal_done"]))
    if not done:
        raise MeasureError("calibration never finished (cal_done stays low)")
    rises = [t for t in crossings(time, table["p2"], logic_level(table["p2"])) if t > done[0]]
    if len(rises) != 5 * count:
        raise MeasureError(f"found {len(rises)} transfer phases after calibration, expected {5 * count}")
    last = [rises[5 * n + 4] for n in range(count)]
    drive_rises = crossings(time, table["drive"], logic_level(table["drive"]))
    connects = []
    for start in last:
        found = [t for t in drive_rises if t > start]
        if not found or found[0] > start + schedule.READ_DELAY:
            raise MeasureError(f"the line is not connected within the read delay of the transfer at {start:.4g} s")
        connects.append(found[0])
    return done[0], last, connects


def vin_shift(table, connects, reads):
    """Largest move of the hold node from just before each line connection to its read."""
    time, vin = table["time"], table["vin"]
    moves = [value_at(time, vin, read) - value_at(time, vin, connect - schedule.HOLD_DELAY)
             for connect, read in zip(connects, reads)]
    return abs(worst(moves))


def vin_kick(table, connects, reads):
    """Largest excursion of the hold node from just before each line connection up to its read."""
    time, vin = table["time"], table["vin"]
    kicks = []
    for connect, read in zip(connects, reads):
        before = connect - schedule.HOLD_DELAY
        reference = value_at(time, vin, before)
        inside = (time > before) & (time < read)
        levels = np.concatenate(([value_at(time, vin, read)], vin[inside]))
        kicks.append(worst(levels - reference))
    return abs(worst(kicks))


def trim_code(table, when):
    code = 0
    for bit in range(5):
        signal = table[f"trim{bit}"]
        if value_at(table["time"], signal, when) > logic_level(signal):
            code |= 1 << bit
    return code


def channel(table, plan):
    time, far = table["time"], table["far"]
    codes = plan["codes"]
    _, last, ends = conversions(table, len(codes))
    reads = [t + schedule.READ_DELAY for t in last]
    errors = []
    for code, read in zip(codes, reads):
        ideal = schedule.dac_level(code, plan["vl"], plan["vh"])
        errors.append(value_at(time, far, read) - ideal)
        print(f"channel: code {code:2d} far end {value_at(time, far, read):.5f} V, error {errors[-1] * 1e3:+.2f} mV")
    figures = {"err_max_mv": abs(worst(errors)) * 1e3}
    for n in range(1, len(codes)):
        before, after = codes[n - 1], codes[n]
        if {before, after} != {0, 31}:
            continue
        name = "rise" if after > before else "fall"
        final = value_at(time, far, reads[n])
        settle = settle_time(time, far, last[n], reads[n], final, schedule.SETTLE_BAND)
        step = final - value_at(time, far, last[n])
        figures[f"{name}_us"] = settle * 1e6
        figures[f"{name}_step_mv"] = step * 1e3
    for needed in ("rise_us", "fall_us"):
        if needed not in figures:
            raise MeasureError(f"the code list gives no {needed.split('_')[0]} from 0 to 31")

    # First conversion, from the level that the line had after calibration
    final = value_at(time, far, reads[0])
    figures["first_us"] = settle_time(time, far, last[0], reads[0], final, schedule.SETTLE_BAND) * 1e6
    figures["first_step_mv"] = (final - value_at(time, far, last[0])) * 1e3
    print(f"channel: first conversion, code {codes[0]}, step {figures['first_step_mv']:+.1f} mV, "
          f"settled in {figures['first_us']:.3f} us")

    if 16 in codes:
        read = reads[codes.index(16)]
        vin = value_at(time, table["vin"], read)
        figures["ratio"] = (vin - plan["vl"]) / (plan["vh"] - plan["vl"])
    figures["vin_shift_mv"] = vin_shift(table, ends, reads) * 1e3
    figures["vin_kick_mv"] = vin_kick(table, ends, reads) * 1e3
    figures["iq_ua"] = -mean_between(time, table["ivdd"], reads[-1] - 1e-6, reads[-1]) * 1e6
    return figures


def static(table, plan):
    time = table["time"]
    codes = plan["codes"]
    for end in (0, 31):
        if codes.count(end) != 1:
            raise MeasureError(f"the gain error needs code {end} exactly once in the static codes, "
                               f"found it {codes.count(end)} times")
    done, last, _ = conversions(table, len(codes))
    release = crossings(time, table["rst_n"], logic_level(table["rst_n"]))
    if not release:
        raise MeasureError("rst_n is never released")
    reads = [t + schedule.READ_DELAY for t in last]
    errors = []
    for code, read in zip(codes, reads):
        errors.append(value_at(time, table["far"], read) - value_at(time, table["vin"], read))
        print(f"static: code {code:2d} far end minus vin {errors[-1] * 1e3:+.2f} mV")
    # Read the offset before trim in the cycles before the search, after the release, so a supply-ramp
    # glitch on half can't be taken for the search.
    search = [t for t in crossings(time, table["half"], logic_level(table["half"])) if release[0] < t < done]
    if not search:
        raise MeasureError("the half unit never turns on between the release and cal_done, so the search never ran")
    before = search[0] - 10e-9
    raw = value_at(time, table["fo"], before) - value_at(time, table["vin"], before)
    code = trim_code(table, reads[-1])
    figures = {
        "err_max_mv": abs(worst(errors)) * 1e3,
        "cal_time_us": (done - release[0]) * 1e6,
        "offset_raw_mv": raw * 1e3,
        "trim_code": code,
        "search_pinned": int(code in (0, 31)),
    }
    if 16 in codes:
        figures["offset_trim_mv"] = errors[codes.index(16)] * 1e3

    # Gain error, code 31 against code 0
    figures["gain_mv"] = (errors[codes.index(31)] - errors[codes.index(0)]) * 1e3
    print(f"static: gain error, code 31 minus code 0, {figures['gain_mv']:+.2f} mV")
    return figures


def static_errors(table, plan):
    """far - vin at each code's read, in volts, in the order of the plan's codes."""
    time = table["time"]
    _, last, _ = conversions(table, len(plan["codes"]))
    reads = [t + schedule.READ_DELAY for t in last]
    return [value_at(time, table["far"], read) - value_at(time, table["vin"], read) for read in reads]


def codes(table, plan):
    time = table["time"]
    _, last, _ = conversions(table, len(plan["codes"]))
    errors = []
    for code, t in zip(plan["codes"], last):
        ideal = schedule.dac_level(code, plan["vl"], plan["vh"])
        errors.append(value_at(time, table["far"], t + schedule.READ_DELAY) - ideal)
        print(f"codes: code {code:2d} error {errors[-1] * 1e3:+.2f} mV")
    return {"err_max_mv": abs(worst(errors)) * 1e3}


FIGURES = {"channel": channel, "channel_2mhz": channel, "static": static, "codes": codes}


def main(argv):
    if len(argv) < 2 or argv[1] not in FIGURES:
        print(f"usage: post.py {'|'.join(FIGURES)} [data file]", file=sys.stderr)
        return 2
    bench = argv[1]
    path = argv[2] if len(argv) > 2 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "wave.dat")
    return report(bench, path, COLUMNS, lambda table: FIGURES[bench](table, schedule.BENCHES[bench]))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
