# Datasheet plots

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import post  # noqa: E402
import schedule  # noqa: E402
from measure import MeasureError, read_table  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "#1f77b4", "ss_cold": "#2ca02c", "ff_hot": "#d62728"}
SETTLE_WINDOW = 2.5e-6
LEAD = 0.2e-6
STARTUP_COLUMNS = ["time", "supply", "vbn", "vbp", "nc_ua", "pa_ua"]
MODEL_COLUMNS = ["code", "level_v", "ideal_v", "error_mv"]
PSRR_COLUMNS = ["frequency", "gain_db"]
PSRR_BAND = (1e3, 10e6)
PSRR_AIM_DB = -40
PLOTS = ["transfer", "settling", "startup", "psrr"]


def edges(table, plan):
    """Far end around the rising (0 to 31) and falling (31 to 0) conversions of the channel bench.

    Each trace is time from the start of the last transfer phase and the far end's distance from
    its level at the read, in mV.
    """
    codes = plan["codes"]
    _, last, _ = post.conversions(table, len(codes))
    traces = {}
    for n in range(1, len(codes)):
        if {codes[n - 1], codes[n]} != {0, 31}:
            continue
        name = "rise" if codes[n] > codes[n - 1] else "fall"
        if name in traces:
            continue
        time = table["time"]
        read = last[n] + schedule.READ_DELAY
        window = (time >= last[n] - LEAD) & (time <= last[n] + SETTLE_WINDOW)
        final = float(np.interp(read, time, table["far"]))
        traces[name] = (time[window] - last[n], table["far"][window], (table["far"][window] - final) * 1e3)
    for needed in ("rise", "fall"):
        if needed not in traces:
            raise MeasureError(f"the channel record has no {needed} between codes 0 and 31")
    return traces


def read_model_codes(path):
    """The model's 32 levels and errors against the DAC equation."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not rows or any(column not in rows[0] for column in MODEL_COLUMNS):
        raise MeasureError(f"{path} lacks the columns {', '.join(MODEL_COLUMNS)}")
    try:
        table = {column: np.array([float(row[column]) for row in rows]) for column in MODEL_COLUMNS}
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{path} has a value that is not a number: {error}") from error
    if list(table["code"]) != list(range(32)):
        raise MeasureError(f"{path} does not hold codes 0 to 31 in order")
    return table


def read_psrr(path):
    """Gain from vdd to the far end (dB) against frequency (Hz), from the psrr bench's wrdata file."""
    table = read_table(path, PSRR_COLUMNS)
    frequency = table["frequency"]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path} does not hold rising positive frequencies")
    if frequency[0] > PSRR_BAND[0] or frequency[-1] < PSRR_BAND[1]:
        raise MeasureError(f"{path} does not span {PSRR_BAND[0]:.0f} Hz to {PSRR_BAND[1]:.0f} Hz")
    return table


def worst_in_band(table, low=PSRR_BAND[0], high=PSRR_BAND[1]):
    """Highest gain inside the band, in dB, and its frequency in Hz."""
    inside = (table["frequency"] >= low) & (table["frequency"] <= high)
    if not inside.any():
        raise MeasureError("no point of the spectrum lies inside the band")
    gain = table["gain_db"][inside]
    k = int(np.argmax(gain))
    return float(gain[k]), float(table["frequency"][inside][k])


def plot_transfer(models, output, title):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 5.6), sharex=True)
    for corner, table in models.items():
        upper.plot(table["code"], table["level_v"], ".-", color=COLOURS.get(corner), label=corner)
        lower.plot(table["code"], table["error_mv"], ".-", color=COLOURS.get(corner), label=corner)
    first = next(iter(models.values()))
    upper.plot(first["code"], first["ideal_v"], "k:", linewidth=1, label="DAC equation")
    upper.set_ylabel("output (V)")
    upper.legend(fontsize=8)
    upper.grid(alpha=0.3)
    for limit in (-6, 6):
        lower.axhline(limit, color="k", linestyle="--", linewidth=0.8)
    lower.set_xlabel("code")
    lower.set_ylabel("error (mV)")
    lower.grid(alpha=0.3)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    plt.close(figure)


def plot_settling(traces, output, title):
    figure, axes = plt.subplots(2, 2, figsize=(8, 5.6), sharex=True)
    for column, name in enumerate(("rise", "fall")):
        for corner, corner_traces in traces.items():
            time, far, error = corner_traces[name]
            axes[0][column].plot(time * 1e6, far, color=COLOURS.get(corner), label=corner)
            axes[1][column].plot(time * 1e6, np.clip(error, -30, 30), color=COLOURS.get(corner), label=corner)
        axes[0][column].set_title(f"code {'0 to 31' if name == 'rise' else '31 to 0'}", fontsize=9)
        axes[0][column].grid(alpha=0.3)
        axes[1][column].grid(alpha=0.3)
        for band in (-6, 6):
            axes[1][column].axhline(band, color="k", linestyle="--", linewidth=0.8)
        axes[1][column].axvline(2, color="k", linestyle=":", linewidth=0.8)
        axes[1][column].set_xlabel("time from the last transfer phase (us)")
    axes[0][0].set_ylabel("far end (V)")
    axes[1][0].set_ylabel("from final, clipped (mV)")
    axes[0][0].legend(fontsize=8)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    plt.close(figure)


def plot_startup(tables, output, title):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 5.6), sharex=True)
    for corner, table in tables.items():
        time = table["time"] * 1e6
        upper.plot(time, table["vbn"], color=COLOURS.get(corner), label=f"vbn {corner}")
        upper.plot(time, table["supply"] - table["vbp"], color=COLOURS.get(corner), linestyle="--",
                   label=f"vdd - vbp {corner}")
        lower.plot(time, table["nc_ua"], color=COLOURS.get(corner), label=f"Nc {corner}")
        lower.plot(time, table["pa_ua"], color=COLOURS.get(corner), linestyle="--", label=f"Pa {corner}")
    upper.set_ylabel("bias line (V)")
    upper.legend(fontsize=7, ncol=2)
    upper.grid(alpha=0.3)
    lower.set_ylabel("load current (uA)")
    lower.set_xlabel("time from the start of a 1 us supply ramp (us)")
    lower.set_xlim(0, 6)
    lower.legend(fontsize=7, ncol=2)
    lower.grid(alpha=0.3)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    plt.close(figure)


def plot_psrr(spectra, output, title):
    figure, axes = plt.subplots(figsize=(7.2, 4.4))
    for corner, table in spectra.items():
        worst, frequency = worst_in_band(table)
        axes.semilogx(table["frequency"], table["gain_db"], color=COLOURS.get(corner),
                      label=f"{corner}, worst {worst:.1f} dB at {frequency / 1e6:.2f} MHz")
    axes.axhline(PSRR_AIM_DB, color="k", linestyle="--", linewidth=0.8, label=f"aim {PSRR_AIM_DB} dB")
    axes.axvspan(*PSRR_BAND, color="0.94", zorder=0)
    axes.set_xlabel("supply frequency (Hz)")
    axes.set_ylabel("vdd to far end (dB)")
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3, which="both")
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from a sign-off's run folders")
    parser.add_argument("run", help="the sign-off's out folder, e.g. build/signoff/sabuf")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    parser.add_argument("--label", default="sign-off run", help="run named in each plot's title")
    parser.add_argument("--corners", nargs="+", default=CORNERS)
    parser.add_argument("--plots", nargs="+", choices=PLOTS, default=PLOTS, help="plots to draw, all by default")
    arguments = parser.parse_args(argv)
    spec = Path(arguments.run) / "spec"
    out = Path(arguments.out)
    try:
        if "transfer" in arguments.plots:
            print("datasheet: model transfer and error")
            models = {corner: read_model_codes(spec / "model" / corner / "codes.csv") for corner in arguments.corners}
            plot_transfer(models, out / "transfer.png",
                          f"Model, VL 1.3 V, VH 1.5 V, after calibration ({arguments.label})")

        if "settling" in arguments.plots:
            print("datasheet: settling at the far end")
            columns = post.COLUMNS
            traces = {corner: edges(read_table(spec / "channel" / corner / "wave.dat", columns),
                                    schedule.BENCHES["channel"])
                      for corner in arguments.corners}
            plot_settling(traces, out / "settling.png",
                          f"Channel bench, extracted follower, far end of 3 kOhm and 10 pF ({arguments.label})")

        if "startup" in arguments.plots:
            print("datasheet: bias start-up")
            startups = {corner: read_table(spec / "startup" / f"{corner}_tramp_1u" / "startup.dat", STARTUP_COLUMNS)
                        for corner in arguments.corners}
            plot_startup(startups, out / "startup.png", f"Bias start-up bench, schematic ({arguments.label})")

        if "psrr" in arguments.plots:
            print("datasheet: supply rejection")
            spectra = {corner: read_psrr(spec / "psrr" / corner / "psrr.dat") for corner in arguments.corners}
            plot_psrr(spectra, out / "psrr.png",
                      f"Supply rejection bench, vdd to far end at mid-scale ({arguments.label})")
    except MeasureError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    for name in arguments.plots:
        print(f"datasheet: wrote {out / (name + '.png')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
