# Drift between the ends of the temperature range

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

from model import blocks, spice  # noqa: E402
import post  # noqa: E402
import schedule  # noqa: E402
from measure import MeasureError, read_table, worst  # noqa: E402

ENDS = (("cold", -20.0), ("hot", 85.0))
STATIC_CODES = (0, 8, 16, 24, 31)
RECORD = "drift_figures.txt"

# Figures of one sample, in the order printed
FIGURES = ("code_cold", "code_hot", "err_cold_mv", "err_hot_mv", "err_cold_held_mv", "err_hot_held_mv",
           "err_held_max_mv", "raw_cold_mv", "raw_hot_mv", "raw_drift_mv", "gain_cold_mv", "gain_hot_mv",
           "gain_cold_held_mv", "gain_hot_held_mv", "gain_max_mv")


def progress(text):
    print(f"drift: {text}", flush=True)


@dataclass(frozen=True)
class Reading:
    """One static sequence: the code in the trim's inputs, far - vin at each code, the offset before trim and the
    error at code 31 minus that at code 0, in mV."""
    code: int
    errors_mv: tuple
    raw_mv: float
    gain_mv: float

    @property
    def error_mv(self):
        return abs(worst(self.errors_mv))


def read_static(folder):
    """The static sequence's record in a run folder."""
    plan = schedule.BENCHES["static"]
    if tuple(plan["codes"]) != STATIC_CODES:
        raise MeasureError(f"the static bench's codes are {plan['codes']}, not {list(STATIC_CODES)}")
    table = read_table(Path(folder) / "wave.dat", post.COLUMNS)
    figures = post.static(table, plan)
    errors = post.static_errors(table, plan)
    return Reading(int(figures["trim_code"]), tuple(error * 1e3 for error in errors), figures["offset_raw_mv"],
                   figures["gain_mv"])


def other(end):
    return {"cold": "hot", "hot": "cold"}[end]


def sample_figures(own, held):
    """Figures of one sample from own[end], calibrated at that end, and held[end], converting at that end
    with the code found at the other end."""
    for end in ("cold", "hot"):
        if held[end].code != own[other(end)].code:
            raise MeasureError(f"the held run at the {end} end has code {held[end].code} in the trim's inputs, "
                               f"not {own[other(end)].code}, the code found at the {other(end)} end")
    figures = {}
    for end in ("cold", "hot"):
        figures[f"code_{end}"] = own[end].code
        figures[f"err_{end}_mv"] = own[end].error_mv
        figures[f"err_{end}_held_mv"] = held[end].error_mv
        figures[f"raw_{end}_mv"] = own[end].raw_mv
        figures[f"gain_{end}_mv"] = own[end].gain_mv
        figures[f"gain_{end}_held_mv"] = held[end].gain_mv
    figures["err_held_max_mv"] = max(held["cold"].error_mv, held["hot"].error_mv)
    figures["raw_drift_mv"] = own["hot"].raw_mv - own["cold"].raw_mv
    figures["gain_max_mv"] = max(abs(reading.gain_mv) for reading in (*own.values(), *held.values()))
    return {name: figures[name] for name in FIGURES}


def write_record(path, figures):
    Path(path).write_text("".join(f"{name} = {figures[name]:.6g}\n" for name in FIGURES))


def read_record(path):
    """One sample's figures: every figure exactly once, each a finite number."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    figures = {}
    for line in lines:
        if not line.strip():
            continue
        name, separator, text = line.partition(" = ")
        if not separator or name not in FIGURES:
            raise MeasureError(f"{path} has a line that is no figure: '{line}'")
        if name in figures:
            raise MeasureError(f"{path} gives {name} twice")
        try:
            value = float(text)
        except ValueError as error:
            raise MeasureError(f"{path} gives {name} as '{text}', not a number") from error
        if value != value or value in (float("inf"), float("-inf")):
            raise MeasureError(f"{path} gives {name} as {text}")
        figures[name] = value
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    return figures


def worst_of(records):
    """For each figure: (value of largest magnitude, its sample, smallest, largest) over the samples."""
    if not records:
        raise MeasureError("no samples to pick the worst from")
    result = {}
    for name in FIGURES:
        values = {sample: figures[name] for sample, figures in records.items()}
        pick = worst(values.values())
        sample = next(label for label, value in values.items() if value == pick)
        result[name] = (pick, sample, min(values.values()), max(values.values()))
    return result


def summary(folder, count):
    """Worst of every figure over a corner's samples, each sample's record found under the folder."""
    paths = sorted(Path(folder).rglob(RECORD))
    if len(paths) != count:
        raise MeasureError(f"found {len(paths)} sample records under {folder}, expected {count}")
    records = {}
    for path in paths:
        records[path.parent.name] = read_record(path)
        progress(f"{path.parent.name}: " + ", ".join(f"{name} {value:.4g}" for name, value in records[path.parent.name].items()))
    found = worst_of(records)
    progress(f"{count} samples, worst of each figure (largest magnitude), then smallest and largest")
    for name, (pick, sample, low, high) in found.items():
        progress(f"{name:18s} worst {pick:+.3f} ({sample}), from {low:+.3f} to {high:+.3f}")
    for name, (pick, _, _, _) in found.items():
        print(f"worst_{name} = {pick:.6g}")
    return found


def corner_from_environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise spice.SimulationError(f"run under signoff: {', '.join(missing)} not set")
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    return blocks.Corner(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                         float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))


def held_deck(corner, code):
    """The static sequence with the trim's inputs held at a code."""
    if not 0 <= code <= 31:
        raise MeasureError(f"trim code {code} is outside 0 to 31")
    return blocks.static_deck(corner, ROOT, "static_held", f".param held_code={code}\n")


def run_side_by_side(decks):
    """Run the decks at once, one ngspice each, and wait for all of them."""
    runs = {name: spice.start(deck, deck.parent) for name, deck in decks.items()}
    failures = []
    for name, deck in decks.items():
        try:
            spice.finish(runs[name], deck, deck.parent)
        except spice.SimulationError as error:
            failures.append(str(error))
    if failures:
        raise spice.SimulationError("; ".join(failures))


def describe(reading):
    return (f"code {reading.code:2d}, offset before trim {reading.raw_mv:+.2f} mV, static error {reading.error_mv:.2f} mV, "
            f"code 31 minus code 0 {reading.gain_mv:+.2f} mV")


def sample():
    corner = corner_from_environment()
    seed = os.environ.get("SIGNOFF_SEED") or "none"
    progress(f"corner {os.environ.get('SIGNOFF_CORNER', '?')}, mismatch seed {seed}")
    ends = {name: corner.at_temperature(temperature, name) for name, temperature in ENDS}

    # Calibrate and convert at each end
    progress("static sequence at each end, each with its own calibration")
    decks = {name: blocks.static_deck(end, ROOT) for name, end in ends.items()}
    run_side_by_side(decks)
    own = {name: read_static(deck.parent) for name, deck in decks.items()}
    for name, temperature in ENDS:
        progress(f"{temperature:+g} C calibrated there: {describe(own[name])}")

    # Convert at each end with the other end's code
    progress("static sequence at each end with the code found at the other end held")
    held_decks = {name: held_deck(end, own[other(name)].code) for name, end in ends.items()}
    run_side_by_side(held_decks)
    held = {name: read_static(deck.parent) for name, deck in held_decks.items()}
    for name, temperature in ENDS:
        progress(f"{temperature:+g} C with the {other(name)} end's code: {describe(held[name])}")

    figures = sample_figures(own, held)
    write_record(corner.folder / RECORD, figures)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def check():
    """The held deck against the static deck at the header's own temperature, with the code found there."""
    corner = corner_from_environment()
    progress(f"corner {os.environ.get('SIGNOFF_CORNER', '?')}: static sequence with its own calibration")
    deck = blocks.static_deck(corner, ROOT)
    spice.run(deck, deck.parent)
    own = read_static(deck.parent)
    progress(f"calibrated: {describe(own)}")
    progress(f"static sequence with code {own.code} held")
    deck = held_deck(corner, own.code)
    spice.run(deck, deck.parent)
    held = read_static(deck.parent)
    progress(f"held: {describe(held)}")
    if held.code != own.code:
        raise MeasureError(f"the held run has code {held.code} in the trim's inputs, not {own.code}")
    differences = [h - o for h, o in zip(held.errors_mv, own.errors_mv)]
    for code, difference in zip(STATIC_CODES, differences):
        progress(f"code {code:2d}: held minus calibrated {difference * 1e3:+.1f} uV")
    figures = {"code": own.code, "err_mv": own.error_mv, "err_held_mv": held.error_mv,
               "held_difference_mv": abs(worst(differences))}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(argv):
    parser = argparse.ArgumentParser(description="Channel drift between -20 and 85 C on transistors")
    parser.add_argument("mode", nargs="?", choices=("sample", "check", "summary"), default="sample")
    parser.add_argument("folder", nargs="?", help="summary: the folder that holds a corner's sample records")
    parser.add_argument("--samples", type=int, help="summary: the number of sample records expected")
    args = parser.parse_args(argv[1:])
    if args.mode == "summary" and (args.folder is None or args.samples is None):
        parser.error("summary needs a folder and --samples")
    try:
        if args.mode == "summary":
            summary(args.folder, args.samples)
        elif args.mode == "check":
            check()
        else:
            sample()
    except (spice.SimulationError, MeasureError) as error:
        print(f"drift: failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
