# Model bench command

import csv
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model import blocks, dac, follower, noise, spice
from model.calibration import CODES, MID_CODE, search
from model.netlist import NetlistError, capacitance_between, follower_roles, read_follower

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import post  # noqa: E402
import schedule  # noqa: E402
from measure import MeasureError, read_table  # noqa: E402

VL = 1.3
VH_STATIC = 1.9
VH_CODES = 1.5
STATIC_CODES = (0, 8, 16, 24, 31)

# Slow conversions of the switch-charge run: both references, transfer steps from -0.175 to +0.6 V
CHARGE_CONVERSIONS = ((1.9, 31), (1.5, 7))

# Ends of the temperature range for the drift at a held trim code
DRIFT_ENDS = (("cold", -20.0), ("hot", 85.0))

FAILURES = (spice.SimulationError, follower.ModelError, dac.DacError, noise.NoiseError, NetlistError)


def progress(text):
    print(f"model: {text}", flush=True)


@dataclass
class Calibration:
    level: float
    code: int
    raw_mv: float
    margin_mv: float


def offset_mv(model, level):
    """fo - vin in mV at one level, against the trim code and the half unit."""
    return lambda code, half: model.offset(level, code, half) * 1e3


def calibrate(model, converter, vl, vh, capacitance, comparator_offset_mv=0.0):
    """The controller's search on the model's own offset at the level that the calibration loads."""
    level = converter.mid_scale(vl, vh, capacitance)
    offset_of = offset_mv(model, level)
    trace = []
    code = search(offset_of, comparator_offset_mv, trace)
    margin = min(abs(offset_of(trial, True) - comparator_offset_mv) for trial, _ in trace)
    return Calibration(level, code, offset_of(MID_CODE, False), margin)


def conversions(model, converter, codes, vl, vh, trim, start):
    """vin and the far end for a sequence of codes, each conversion starting from the last vin."""
    rows = []
    previous = start
    for code in codes:
        vin = converter.convert(code, vl, vh, previous)
        out = vin + model.offset(vin, trim)
        rows.append({"code": code, "vin": vin, "out": out, "ideal": dac.ideal_level(code, vl, vh)})
        previous = vin
    return rows


def drift(cold, hot, level, code):
    """Move of the offset at a held trim code from the cold to the hot end, and the code that each end's
    search finds. cold and hot are (temperature, follower) pairs."""
    (cold_temperature, cold_model), (hot_temperature, hot_model) = cold, hot
    if hot_temperature <= cold_temperature:
        raise ValueError(f"the hot end ({hot_temperature:g} C) does not lie above the cold end ({cold_temperature:g} C)")
    figures = {"drift_code_held": code}
    for name, model in (("cold", cold_model), ("hot", hot_model)):
        offset_of = offset_mv(model, level)
        figures[f"drift_offset_{name}_mv"] = offset_of(code, False)
        figures[f"drift_raw_{name}_mv"] = offset_of(MID_CODE, False)
        figures[f"drift_code_{name}"] = search(offset_of)
    signed = figures["drift_offset_hot_mv"] - figures["drift_offset_cold_mv"]
    figures.update({"drift_mv": abs(signed), "drift_signed_mv": signed,
                    "drift_uv_per_k": signed * 1e3 / (hot_temperature - cold_temperature)})
    return figures


def monotonic(levels):
    """1 where every level lies above the one before, else 0."""
    return int(all(later > earlier for earlier, later in zip(levels[:-1], levels[1:])))


def agreement(model_errors, transistor_errors):
    """Largest model-minus-transistor difference, code by code with signs kept: (magnitude, signed)."""
    if len(model_errors) != len(transistor_errors) or not model_errors:
        raise ValueError("agreement needs one model and one transistor error at each code")
    differences = [m - t for m, t in zip(model_errors, transistor_errors)]
    worst = max(differences, key=abs)
    return abs(worst), worst


def build_follower(tables, curves):
    """The follower from the pair sweeps and the source sweeps."""
    def source(name):
        voltage, current, shifted = curves[name]
        return follower.Source(voltage, current, shifted, blocks.GATE_SHIFT, name=name)

    # Each group was swept with the balance source on, so take the all-off sweep out of it
    base_voltage, base_current, base_shifted = curves["trim_base"]

    def group(name):
        voltage, current, shifted = curves[f"trim_{name}"]
        if len(voltage) != len(base_voltage) or not np.allclose(voltage, base_voltage):
            raise follower.ModelError(f"trim group {name} was swept over other voltages than the all-off sweep")
        if (shifted is None) != (base_shifted is None):
            raise follower.ModelError(f"trim group {name} and the all-off sweep differ in their gate shift")
        if shifted is not None:
            shifted = np.asarray(shifted) - base_shifted
        return follower.Source(voltage, np.asarray(current) - base_current, shifted, blocks.GATE_SHIFT,
                               name=f"trim_{name}")

    trim = follower.TrimDac({name: group(name) for name in blocks.TRIM_GROUPS}, source("trim_base"))
    return follower.Follower(follower.PairDevice(*tables["m1"], name="M1"), follower.Diode(*tables["m2"], name="M2"),
                             follower.PairDevice(*tables["m3"], name="M3"), follower.Diode(*tables["m4"], name="M4"),
                             source("pa"), source("po"), source("nc"), trim)


def write_levels(path, pairs):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["vl_v", "vh_v", "trim_code", "code", "vin_v", "out_v", "ideal_v", "error_mv",
                         "static_error_mv"])
        for (vl, vh, trim), rows in pairs.items():
            for row in rows:
                writer.writerow([vl, vh, trim, row["code"], f"{row['vin']:.9f}", f"{row['out']:.9f}",
                                 f"{row['ideal']:.9f}", f"{(row['out'] - row['ideal']) * 1e3:.6f}",
                                 f"{(row['out'] - row['vin']) * 1e3:.6f}"])


def write_codes(path, rows):
    """The 32 levels at one reference pair, for the datasheet's transfer plot."""
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "level_v", "ideal_v", "error_mv", "vin_v"])
        for row in rows:
            writer.writerow([row["code"], f"{row['out']:.9f}", f"{row['ideal']:.9f}",
                             f"{(row['out'] - row['ideal']) * 1e3:.6f}", f"{row['vin']:.9f}"])


def write_noise(path, frequency, total, parts):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["frequency_hz", "total_v2_per_hz"] + [f"{name}_v2_per_hz" for name in parts])
        for index, value in enumerate(frequency):
            writer.writerow([f"{value:.6g}", f"{total[index]:.6e}"] + [f"{part[index]:.6e}" for part in parts.values()])


def transistor_reference(folder):
    """far - vin at the static codes and the trim code, from the static bench's record."""
    plan = schedule.BENCHES["static"]
    if tuple(plan["codes"]) != STATIC_CODES or plan["vl"] != VL or plan["vh"] != VH_STATIC:
        raise spice.SimulationError("the static bench's codes or references differ from the model's")
    try:
        table = read_table(folder / "wave.dat", post.COLUMNS)
        errors = post.static_errors(table, plan)
        figures = post.static(table, plan)
    except MeasureError as error:
        raise spice.SimulationError(f"static: {error}") from error
    return [error * 1e3 for error in errors], int(figures["trim_code"]), figures["offset_raw_mv"]


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_DVDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise spice.SimulationError(f"run under signoff: {', '.join(missing)} not set")
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    corner = blocks.Corner(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                           float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))
    return corner, float(os.environ["SIGNOFF_DVDD"])


def run(figures):
    corner, dvdd = environment()
    root = Path.cwd()
    folder = corner.folder

    # Transistor reference, in the background
    progress(f"corner {os.environ.get('SIGNOFF_CORNER', '?')}, static sequence on transistors started")
    static_deck = blocks.static_deck(corner, root)
    static_run = spice.start(static_deck, static_deck.parent)
    try:
        result = model_runs(corner, dvdd, root, figures)
        progress("waiting for the static sequence")
        spice.finish(static_run, static_deck, static_deck.parent)
    except BaseException:
        static_run[0].kill()
        static_run[0].wait()
        static_run[1].close()
        raise
    transistor_errors, transistor_code, transistor_raw = transistor_reference(static_deck.parent)
    errors_at, model_code = result
    figures["transistor_trim_code"] = transistor_code
    figures["transistor_offset_raw_mv"] = transistor_raw

    # Compare at the transistors' trim code
    # The model's search leaves out the comparator's own offset, so where the crossing lies within a few
    # tenths of a mV of a threshold the two searches can end one code apart. The static error is then
    # compared with the model's levels at the transistors' code.
    model_errors = errors_at(transistor_code)
    if model_code != transistor_code:
        progress(f"trim codes differ (model {model_code}, transistors {transistor_code}); "
                 f"the model is compared at code {transistor_code}")
        own, _ = agreement(errors_at(model_code), transistor_errors)
        figures["agree_model_code_mv"] = own
    for code, model_error, transistor_error in zip(STATIC_CODES, model_errors, transistor_errors):
        progress(f"code {code:2d} static error, model {model_error:+.3f} mV, transistors {transistor_error:+.3f} mV")
        figures[f"static_code{code}_mv"] = model_error
        figures[f"transistor_static_code{code}_mv"] = transistor_error
    magnitude, signed = agreement(model_errors, transistor_errors)
    figures["agree_mv"] = magnitude
    figures["agree_signed_mv"] = signed


def follower_runs(corner, dvdd, roles, sweeps=None, where=""):
    """Bias levels, pair devices, sources and trim groups: the follower, the bias levels and the switch."""
    folder = corner.folder
    progress(f"bias levels{where}")
    spice.run(blocks.bias_deck(corner, dvdd), folder)
    bias = blocks.read_bias(folder)

    progress(f"pair devices{where}")
    spice.run(blocks.pairs_deck(corner, roles, sweeps), folder)
    tables = blocks.read_pairs(folder)
    progress(f"sources, sinks and trim groups{where}")
    sources_log = spice.run(blocks.sources_deck(corner, roles, bias, sweeps), folder)
    values, curves = blocks.read_sources(folder, sources_log, sweeps)
    return build_follower(tables, curves), bias, values


def model_drift(corner, dvdd, roles, model, calibration):
    """The follower's block runs again at each end of the temperature range, the trim held at the code
    found at the corner's own temperature.

    The offset alone needs no gate shift and only the neighbourhood of the operating point, so these
    runs sweep less than the corner's own: about a third of their time.
    """
    sweeps = blocks.Sweeps.around(model.solve(calibration.level, calibration.code), corner.vdd)
    ends = []
    for name, temperature in DRIFT_ENDS:
        end = corner.at_temperature(temperature, f"drift_{name}")
        ends.append((temperature, follower_runs(end, dvdd, roles, sweeps, f" at {temperature:g} C")[0]))
    found = drift(*ends, calibration.level, calibration.code)
    progress(f"drift at trim code {calibration.code} held: {found['drift_offset_cold_mv']:+.3f} mV at "
             f"{DRIFT_ENDS[0][1]:g} C, {found['drift_offset_hot_mv']:+.3f} mV at {DRIFT_ENDS[1][1]:g} C, "
             f"move {found['drift_signed_mv']:+.3f} mV ({found['drift_uv_per_k']:+.2f} uV/K); the search finds "
             f"code {found['drift_code_cold']} cold and {found['drift_code_hot']} hot")
    return found


def model_runs(corner, dvdd, root, figures):
    folder = corner.folder
    roles = follower_roles(read_follower(corner.netlist))
    wires = blocks.channel_wires(root)
    model, bias, values = follower_runs(corner, dvdd, roles)

    progress("DAC hold node")
    capacitance_log = spice.run(blocks.dac_capacitance_deck(corner, wires, dvdd), folder)
    loads = blocks.read_dac_capacitance(capacitance_log)
    vin_capacitance = dac.Capacitance.from_levels(blocks.LEVELS, loads["parked"])
    calibration_capacitance = dac.Capacitance.from_levels(blocks.LEVELS, loads["enabled"])
    progress("DAC switch charge, slow conversions")
    phases = blocks.ChargeSchedule(CHARGE_CONVERSIONS, VL, CHARGE_CONVERSIONS[0][0])
    spice.run(blocks.dac_charge_deck(corner, wires, dvdd, phases), folder)
    converter, spread = dac.from_events(blocks.read_dac_charge(folder, phases), vin_capacitance)
    figures.update({"c1_pf": converter.share_farad * 1e12, "c1_spread_ff": spread * 1e15,
                    "vin_pf": vin_capacitance.at(1.6) * 1e12, "vin_calibration_pf": calibration_capacitance.at(1.6) * 1e12,
                    "vbp_v": bias["vbp"], "vbn_v": bias["vbn"]})
    progress(f"C1 {converter.share_farad * 1e12:.4f} pF, vin node {vin_capacitance.at(1.6) * 1e12:.4f} pF, "
             f"{calibration_capacitance.at(1.6) * 1e12:.4f} pF with the comparator enabled")

    # Calibration and levels
    calibrations = {}
    pairs = {}
    for vh in (VH_STATIC, VH_CODES):
        found = calibrate(model, converter, VL, vh, calibration_capacitance)
        calibrations[vh] = found
        progress(f"VH {vh:g} V: mid-scale {found.level:.5f} V, offset before trim {found.raw_mv:+.3f} mV, "
                 f"trim code {found.code}, nearest decision {found.margin_mv:.3f} mV from the threshold")
        pairs[(VL, vh, found.code)] = conversions(model, converter, range(CODES), VL, vh, found.code, found.level)
    static = calibrations[VH_STATIC]
    steps = np.diff(model.trim_offsets(static.level)) * 1e3
    figures.update({"trim_code": static.code, "codes_trim_code": calibrations[VH_CODES].code,
                    "offset_raw_mv": static.raw_mv, "mid_scale_v": static.level, "search_margin_mv": static.margin_mv,
                    "trim_step_mv": float(np.mean(steps)), "trim_step_min_mv": float(steps.min()),
                    "trim_step_max_mv": float(steps.max())})

    wide = pairs[(VL, VH_STATIC, static.code)]
    narrow = pairs[(VL, VH_CODES, calibrations[VH_CODES].code)]
    figures["code_err_max_mv"] = max(abs(row["out"] - row["ideal"]) for row in narrow) * 1e3
    figures["code_err_max_wide_mv"] = max(abs(row["out"] - row["ideal"]) for row in wide) * 1e3
    figures["monotonic"] = monotonic([row["out"] for row in narrow]) * monotonic([row["out"] for row in wide])
    write_levels(folder / "model_levels.csv", pairs)
    write_codes(folder / "codes.csv", narrow)
    progress(f"32 codes, VH {VH_CODES:g} V: largest error {figures['code_err_max_mv']:.3f} mV, "
             f"VH {VH_STATIC:g} V: {figures['code_err_max_wide_mv']:.3f} mV")

    def errors_at(trim):
        sequence = conversions(model, converter, STATIC_CODES, VL, VH_STATIC, trim, static.level)
        return [(row["out"] - row["vin"]) * 1e3 for row in sequence]

    # Gain error and its parts at the static calibration's code
    low, high = wide[0]["vin"], wide[-1]["vin"]
    total, parts = follower.gain_parts(model, low, high, static.code)
    figures["gain_mv"] = total * 1e3
    figures.update({f"gain_{name}_mv": part * 1e3 for name, part in parts.items()})
    progress(f"gain error, code 31 minus code 0, {total * 1e3:+.3f} mV: "
             + ", ".join(f"{name} {part * 1e3:+.3f}" for name, part in parts.items()))

    # Drift at the static calibration's level and code
    figures.update(model_drift(corner, dvdd, roles, model, static))

    # Noise at mid-scale
    point = model.solve(static.level, static.code)
    progress("follower noise, vin floating")
    noise_log = spice.run(blocks.follower_noise_deck(corner, wires, dvdd, bias, static.level, static.code, point,
                                                     roles["M1"]), folder)
    hold, follower_spectrum = blocks.read_follower_noise(folder, noise_log)
    gate = hold["c_m1_gate"] + capacitance_between(read_follower(corner.netlist), "vin", "a")
    total = hold["c_hold_node"] + gate * hold["a_gain"]
    if gate <= 0 or total <= gate:
        raise noise.NoiseError(f"M1's gate coupling ({gate:.3g} F) is not positive or exceeds vin's whole load ({total:.3g} F)")
    coupling = gate / total
    gains = noise.SmallSignal.at(model, point).gains(coupling)["fo"]
    progress(f"bias line noise through the gains, {gains['vbp']:+.3f} from vbp and {gains['vbn']:+.3f} from vbn")
    spice.run(blocks.bias_noise_deck(corner, wires, dvdd, gains), folder)
    bias_spectra = blocks.read_bias_noise(folder)
    frequency, spectrum, parts = noise.far_end_spectrum(follower_spectrum, bias_spectra["weighted"], gains["fo_current"],
                                                        values["switch_ohm"], blocks.LINE_OHM, blocks.LINE_FARAD,
                                                        corner.temperature)
    figures["noise_uv"] = np.sqrt(noise.power_law_integral(frequency, spectrum)) * 1e6
    for name, part in parts.items():
        figures[f"noise_{name}_uv"] = np.sqrt(noise.power_law_integral(frequency, part)) * 1e6
    for line in ("vbp", "vbn"):
        figures[f"{line}_noise_uv"] = np.sqrt(noise.power_law_integral(*bias_spectra[line])) * 1e6
    figures.update({"gate_coupling_pf": gate * 1e12, "vin_total_pf": total * 1e12, "coupling": coupling,
                    "gain_vbp": gains["vbp"], "gain_vbn": gains["vbn"], "out_ohm": gains["fo_current"],
                    "switch_ohm": values["switch_ohm"]})
    write_noise(folder / "model_noise.csv", frequency, spectrum, parts)
    progress(f"noise {figures['noise_uv']:.1f} uV at the far end, vin follows node a by {coupling:.3f}")
    return errors_at, static.code


def main():
    figures = {}
    try:
        run(figures)
    except FAILURES as error:
        print(f"model: failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    used = os.times()
    progress(f"done, {used.user + used.system:.1f} s of CPU here and {used.children_user + used.children_system:.1f} s "
             "in the simulations")
    return 0


if __name__ == "__main__":
    sys.exit(main())
