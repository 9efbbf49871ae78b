# Block runs for the model

import math
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from model import spice
from model.netlist import capacitance_between, resistance_between, subcircuits

# Sweep grids
VSG_START, VSG_STOP, VSG_STEP = 0.4, 1.6, 0.002
VSD_START, VSD_STEP = 0.2, 0.1
SOURCE_STEP = 0.01
GATE_SHIFT = 1e-3

TRIM_GROUPS = ("4", "3", "2", "1", "0", "half")

# Levels of the capacitance runs
LEVELS = (1.3, 1.6, 1.9)
PROBE_FREQUENCY = 10e3
NOISE_SWEEP = "dec 20 1k 10meg"

# Panel line and bench references
LINE_OHM = 3e3
LINE_FARAD = 10e-12
REFERENCE_OHM = 1e3

# Slow conversions of the switch-charge run
CYCLE = 125e-9
LOGIC_EDGE = 1e-9
FIRST_RELEASE = 0.5e-6
SELECT_WAIT = 0.25e-6
SETTLE_WAIT = 1.5e-6
LAST_WAIT = 2e-6
READ_SPACING = 0.25e-6

# Drift runs: sweeps around the corner's own operating point, spans either side
DRIFT_VSG_SPAN = 0.3
DRIFT_VSD_SPAN = 0.4
DRIFT_NODE_SPAN = 0.4

OPTIONS_DC = ".option reltol=1e-6 abstol=1e-15 vntol=1e-9\n"

# The bias block's vbp filter node carries no DC current, and without a shunt the operating point
# left vbp 0.18 mV off the level that a transient settles to.
OPTIONS_BIAS = ".option rshunt=1e14\n"
OPTIONS_TRANSIENT = ".option method=gear reltol=1e-4 abstol=1e-12 rshunt=1e14\n"


@dataclass
class Corner:
    """Where the block runs happen and what they include."""
    folder: Path
    header: str
    netlist: str
    vdd: float
    temperature: float

    def deck(self, name, title, body, control):
        path = self.folder / f"{name}.sp"
        path.write_text(f"{title}\n{spice.header_lines(self.header, self.netlist)}{body}\n"
                        f".control\nset wr_singlescale\nset wr_vecnames\n{control}\necho \"{spice.DONE}\"\n.endc\n.end\n")
        return path

    def at_temperature(self, temperature, name):
        """The same corner at another temperature, with its own header and folder."""
        try:
            text = Path(self.header).read_text()
        except OSError as error:
            raise spice.SimulationError(f"cannot read the header {self.header}: {error}") from error
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "header.spice"
        header.write_text(header_at(text, temperature))
        return replace(self, folder=folder, header=str(header), temperature=float(temperature))


def header_at(text, temperature):
    """A header with its one .temp line set to another temperature.

    An option that sets the temperature as well would win over the new line, so it fails too.
    """
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines) if line.split()[:1] and line.split()[0].lower() == ".temp"]
    if len(found) != 1:
        raise spice.SimulationError(f"the header holds {len(found)} .temp lines, not one")
    for line in lines:
        words = line.lower().replace("=", " = ").split()
        if words[:1] and words[0].startswith(".option") and "temp" in words:
            raise spice.SimulationError(f"the header sets the temperature in an option as well: '{line.strip()}'")
    lines[found[0]] = f".temp {temperature:g}"
    return "\n".join(lines) + "\n"


def fixture(devices, prefix, nets):
    return "\n".join(device.instance(prefix, nets) for device in devices)


def sweep(start, stop, step):
    count = int(round((stop - start) / step))
    return start, start + count * step, step


def window(centre, span, whole):
    """The part of a sweep within span of a centre, on the sweep's own points."""
    start, stop, step = whole
    first = max(0, math.floor(round((centre - span - start) / step, 6)))
    last = min(int(round((stop - start) / step)), math.ceil(round((centre + span - start) / step, 6)))
    if last - first < 3:
        raise spice.SimulationError(f"a window of {span:g} V around {centre:.3f} V leaves fewer than four points "
                                    f"of the sweep from {start:g} to {stop:g} V")
    return round(start + first * step, 9), round(start + last * step, 9), step


@dataclass(frozen=True)
class Sweeps:
    """Ranges of the follower's block runs as (start, stop, step), and whether the sources also run at
    a gate shift, which only the noise needs."""
    vsg: dict  # m1 to m4
    vsd: dict  # m1, m3
    drain: dict  # pa, po, nc, trim
    gate_shift: bool = True

    @classmethod
    def whole(cls, vdd):
        vsg = sweep(VSG_START, VSG_STOP, VSG_STEP)
        vsd = sweep(VSD_START, vdd + 0.1, VSD_STEP)
        return cls({name: vsg for name in ("m1", "m2", "m3", "m4")}, {"m1": vsd, "m3": vsd},
                   {"pa": sweep(1.0, vdd - 0.05, SOURCE_STEP), "po": sweep(0.8, vdd - 0.1, SOURCE_STEP),
                    "nc": sweep(0.05, 1.6, SOURCE_STEP), "trim": sweep(0.3, 2.2, SOURCE_STEP)})

    @classmethod
    def around(cls, point, vdd):
        """Narrow sweeps for the DC offset alone, around each device's operating point."""
        whole = cls.whole(vdd)
        vsg = {"m1": point.a - point.vin, "m2": point.a - point.b, "m3": point.fo - point.c, "m4": point.b - point.c}
        vsd = {"m1": point.a, "m3": point.fo}
        nodes = {"pa": point.a, "po": point.fo, "nc": point.c, "trim": point.b}
        return cls({name: window(value, DRIFT_VSG_SPAN, whole.vsg[name]) for name, value in vsg.items()},
                   {name: window(value, DRIFT_VSD_SPAN, whole.vsd[name]) for name, value in vsd.items()},
                   {name: window(value, DRIFT_NODE_SPAN, whole.drain[name]) for name, value in nodes.items()},
                   gate_shift=False)


def shifts_of(sweeps):
    return (0.0, GATE_SHIFT) if sweeps.gate_shift else (0.0,)


# Pair devices

def pairs_deck(corner, roles, sweeps=None):
    """M1 and M3 over Vsg and Vsd with the drain on vss, M2 and M4 as diodes."""
    sweeps = sweeps or Sweeps.whole(corner.vdd)
    body = [OPTIONS_DC]
    body.append("* followers, drain on vss, bulk on the source")
    body.append("Vm1_sd m1_source 0 dc 2.5\nVm1_sg m1_source m1_gate dc 1.0")
    body.append(fixture(roles["M1"], "m1", {"a": "m1_source", "vin": "m1_gate", "vss": "0"}))
    body.append("Vm3_sd m3_source 0 dc 1.6\nVm3_sg m3_source m3_gate dc 1.0")
    body.append(fixture(roles["M3"], "m3", {"fo": "m3_source", "c": "m3_gate", "vss": "0"}))
    body.append("* diodes, gate and drain on vss")
    body.append("Vm2 m2_source 0 dc 1.0")
    body.append(fixture(roles["M2"], "m2", {"a": "m2_source", "b": "0"}))
    body.append("Vm4 m4_source 0 dc 1.0")
    body.append(fixture(roles["M4"], "m4", {"b": "m4_source", "c": "0"}))
    control = []
    for name in ("m1", "m3"):
        control.append(f"echo \"model-deck: {name} over Vsg and Vsd\"")
        control.append(f"dc V{name}_sg %g %g %g V{name}_sd %g %g %g" % (sweeps.vsg[name] + sweeps.vsd[name]))
        control.append(f"let vsg = v({name}_source) - v({name}_gate)\nlet vsd = v({name}_source)\n"
                       f"let current = -i(V{name}_sd)\nwrdata {name}.dat vsg vsd current")
    for name in ("m2", "m4"):
        control.append(f"echo \"model-deck: {name} as a diode\"")
        control.append(f"dc V{name} %g %g %g" % sweeps.vsg[name])
        control.append(f"let vsg = v({name}_source)\nlet current = -i(V{name})\nwrdata {name}.dat vsg current")
    return corner.deck("pairs", "model pair devices", "\n".join(body), "\n".join(control))


def read_pairs(folder):
    folder = Path(folder)
    tables = {}
    for name in ("m1", "m3"):
        columns = spice.read_columns(folder / f"{name}.dat", ["vsg", "vsd", "current"])
        tables[name] = grid_table(columns["vsd"], columns["vsg"], columns["current"], name)
    for name in ("m2", "m4"):
        columns = spice.read_columns(folder / f"{name}.dat", ["vsg", "current"])
        tables[name] = (columns["vsg"], columns["current"])
    return tables


def grid_table(outer, inner, values, name):
    """(outer axis, inner axis, values[outer, inner]) from a nested sweep, inner fastest."""
    outer_axis = np.unique(np.round(outer, 9))
    inner_axis = np.round(inner[:len(inner) // len(outer_axis)], 9)
    if len(outer_axis) * len(inner_axis) != len(values):
        raise spice.SimulationError(f"{name}: the sweep is not a full grid ({len(values)} points)")
    grid = values.reshape(len(outer_axis), len(inner_axis))
    if not np.allclose(np.round(inner, 9).reshape(grid.shape), inner_axis[np.newaxis, :], atol=1e-6):
        raise spice.SimulationError(f"{name}: the inner sweep differs between outer steps")
    return outer_axis, inner_axis, grid


# Sources and sinks at the bias block's lines

def sources_deck(corner, roles, bias, sweeps=None):
    """Pa, Po, Nc, the trim DAC with every group off and each trim group against their drain voltage, at vbp
    and vbn and at a small gate shift.

    The lines are held at the bias block's levels, which the gates do not load at DC.
    """
    vdd = corner.vdd
    sweeps = sweeps or Sweeps.whole(vdd)
    body = [OPTIONS_DC, f"Vdd vdd 0 {vdd}", f"Vbp vbp 0 dc {bias['vbp']:.12g}", f"Vbn vbn 0 dc {bias['vbn']:.12g}"]
    body.append("* sources and sink, gate through a shift source")
    body.append("Vpa_shift pa_gate vbp dc 0\nVpa_drain pa_drain 0 dc 2.9")
    body.append(fixture(roles["Pa"], "pa", {"vdd": "vdd", "vbp": "pa_gate", "a": "pa_drain"}))
    body.append("Vpo_shift po_gate vbp dc 0\nVpo_drain po_drain 0 dc 1.6")
    body.append(fixture(roles["Po"], "po", {"vdd": "vdd", "vbp": "po_gate", "fo": "po_drain"}))
    body.append("Vnc_shift nc_gate vbn dc 0\nVnc_drain nc_drain 0 dc 0.6")
    body.append(fixture(roles["Nc"], "nc", {"c": "nc_drain", "vbn": "nc_gate", "vss": "0"}))
    body.append("* trim DAC, one group on at a time")
    body.append("Vtrim_shift trim_gate vbn dc 0\nVtrim_out trim_out 0 dc 1.6")
    controls = {group: f"trim_{group}" for group in TRIM_GROUPS}
    body += [f"Vtrim_{group} {node} 0 dc 0" for group, node in controls.items()]
    body.append("Xtrim " + " ".join(controls[g] for g in ("4", "3", "2", "1", "0", "half"))
                + " trim_out trim_gate vdd 0 trim_dac")
    body.append("* line switch on at mid-scale, 1 uA through it")
    body.append("Vswitch_in switch_in 0 dc 1.6\nIswitch switch_out 0 dc 1u")
    body.append("Xswitch switch_in switch_out vdd 0 vdd 0 line_switch")

    ranges = {
        "pa": ("Vpa_drain", sweeps.drain["pa"], "i(Vpa_drain)", "pa_drain"),
        "po": ("Vpo_drain", sweeps.drain["po"], "i(Vpo_drain)", "po_drain"),
        "nc": ("Vnc_drain", sweeps.drain["nc"], "-i(Vnc_drain)", "nc_drain"),
    }
    trim_range = "dc Vtrim_out %g %g %g" % sweeps.drain["trim"]
    shifts = {"pa": "Vpa_shift", "po": "Vpo_shift", "nc": "Vnc_shift"}
    control = ["op", "let switch_ohm = (v(switch_in) - v(switch_out))/1u", "print switch_ohm"]
    for index, shift in enumerate(shifts_of(sweeps)):
        for name, (source, grid, current, node) in ranges.items():
            control.append(f"echo \"model-deck: {name}, gate shift {shift * 1e3:g} mV\"")
            control.append(f"alter {shifts[name]} dc = {shift}")
            control.append(f"dc {source} %g %g %g" % grid)
            control.append(f"let voltage = v({node})\nlet current = {current}\nwrdata {name}_{index}.dat voltage current")
            control.append(f"alter {shifts[name]} dc = 0")
        control.append(f"alter Vtrim_shift dc = {shift}")
        control.append(f"echo \"model-deck: trim groups off, gate shift {shift * 1e3:g} mV\"")
        control.append(trim_range)
        control.append(f"let voltage = v(trim_out)\nlet current = -i(Vtrim_out)\nwrdata trim_base_{index}.dat voltage current")
        for group in TRIM_GROUPS:
            control.append(f"echo \"model-deck: trim group {group}, gate shift {shift * 1e3:g} mV\"")
            control.append(f"alter Vtrim_{group} dc = {vdd}")
            control.append(trim_range)
            control.append(f"let voltage = v(trim_out)\nlet current = -i(Vtrim_out)\n"
                           f"wrdata trim_{group}_{index}.dat voltage current")
            control.append(f"alter Vtrim_{group} dc = 0")
    control.append("alter Vtrim_shift dc = 0")
    return corner.deck("sources", "model sources, sinks and trim groups", "\n".join(body), "\n".join(control))


def read_sources(folder, log, sweeps=None):
    """Each source's (drain voltage, current, current at the gate shift), the last None without the shift."""
    folder = Path(folder)
    values = spice.read_values(log, ["switch_ohm"])
    count = 2 if sweeps is None else len(shifts_of(sweeps))
    curves = {}
    for name in ("pa", "po", "nc", "trim_base") + tuple(f"trim_{group}" for group in TRIM_GROUPS):
        pair = []
        for index in range(count):
            columns = spice.read_columns(folder / f"{name}_{index}.dat", ["voltage", "current"])
            pair.append((columns["voltage"], columns["current"]))
        if count == 1:
            curves[name] = (pair[0][0], pair[0][1], None)
            continue
        if not np.allclose(pair[0][0], pair[1][0]):
            raise spice.SimulationError(f"{name}: the two gate shifts were swept over different voltages")
        curves[name] = (pair[0][0], pair[0][1], pair[1][1])
    return values, curves


# Loads that the channel puts on the bias lines, vin and fo

def trim_rails(code, half):
    """Trim DAC inputs for a code: group j sinks while its input is on vdd, so while bit j is low."""
    sinks = ["vdd" if not code >> bit & 1 else "0" for bit in (4, 3, 2, 1, 0)]
    return " ".join(sinks + ["vdd" if half else "0"])


def channel_loads(corner, wires, code=16, comparator="0", drive=False):
    """Follower, trim DAC, comparator and line switch around vin and fo, as the channel connects them."""
    switch = "vdd 0" if drive else "0 vdd"
    return "\n".join([
        f"Cwire_vbp vbp 0 {wires['vbp']:.6g}",
        f"Cwire_vbn vbn 0 {wires['vbn']:.6g}",
        "Xfollower vin fo b vbp vbn vdd 0 follower",
        f"Xtrim {trim_rails(code, False)} b vbn vdd 0 trim_dac",
        f"Xcomparator fo vin 0 {comparator} cmp_out vbn vdd dvdd 0 comparator",
        f"Ccmp_out cmp_out 0 {wires['cmp_out']:.6g}",
        f"Xswitch fo out {switch} vdd 0 line_switch",
        f"Rline out far {LINE_OHM:g}",
        f"Cline far 0 {LINE_FARAD:g}",
    ])


def channel_wires(root):
    """Wire loads of the channel's estimate and the controller's flop outputs, from their netlists."""
    channel = subcircuits((root / "circuits" / "sabuf_channel.spice").read_text())["channel_analog"]
    controller = subcircuits((root / "circuits" / "controller.spice").read_text())["controller_flops"]
    wires = {"vbp": capacitance_between(channel, "vbp", "vss"), "vbn": capacitance_between(channel, "vbn", "vss"),
             "cmp_out": capacitance_between(channel, "cmp_out", "vss"),
             "phase": capacitance_between(channel, "p2_hv", "vss"),
             "flop": capacitance_between(controller, "p2", "vss"),
             "flop_ohm": resistance_between(controller, "p2_q", "p2")}
    for name, value in wires.items():
        if value <= 0:
            raise spice.SimulationError(f"the channel and controller give no value for {name}")
    return wires


def supplies(corner, dvdd, noise_input=False):
    ac = " ac 1" if noise_input else ""
    return f"Vdd vdd 0 dc {corner.vdd:g}{ac}\nVdvdd dvdd 0 dc {dvdd:g}"


# Bias block, loaded as in the channel

def bias_deck(corner, dvdd):
    """vbp and vbn at DC; the gates on them draw no current."""
    body = [OPTIONS_BIAS, supplies(corner, dvdd), "Xbias vbp vbn vdd 0 bias"]
    control = ["op", "let vbp = v(vbp)\nlet vbn = v(vbn)\nwrdata bias.dat vbp vbn"]
    return corner.deck("bias", "model bias levels", "\n".join(body), "\n".join(control))


def read_bias(folder):
    levels = spice.read_columns(Path(folder) / "bias.dat", ["vbp", "vbn"])
    return {"vbp": float(levels["vbp"][0]), "vbn": float(levels["vbn"][0])}


def bias_noise_deck(corner, wires, dvdd, gains):
    """Noise of vbp, of vbn, and of the two lines weighted by their gains to fo.

    The weighted sum keeps the correlation between the lines: the reference's own noise moves vbp
    and vbn together, and the follower cancels much of it.
    """
    body = [OPTIONS_BIAS, supplies(corner, dvdd, noise_input=True), "Xbias vbp vbn vdd 0 bias",
            "Vin vin 0 dc 1.6", channel_loads(corner, wires),
            "* noiseless probe of the lines' sum at fo",
            f"Bsum weighted 0 v = {gains['vbp']:.9g}*v(vbp) + {gains['vbn']:.9g}*v(vbn)"]
    control = []
    for index, node in enumerate(("vbp", "vbn", "weighted")):
        control.append(f"echo \"model-deck: {node} noise\"")
        control.append(f"noise v({node}) vdd {NOISE_SWEEP}")
        control.append(f"setplot noise{2 * index + 1}\nlet density = onoise_spectrum\nwrdata {node}_noise.dat density")
    return corner.deck("bias_noise", "model bias line noise", "\n".join(body), "\n".join(control))


def read_bias_noise(folder):
    spectra = {}
    for node in ("vbp", "vbn", "weighted"):
        columns = spice.read_columns(Path(folder) / f"{node}_noise.dat", ["frequency", "density"])
        spectra[node] = (columns["frequency"], columns["density"] ** 2)
    return spectra


# DAC hold node and C1

def dac_references(vl, vh):
    return (f"Vh vh_source 0 dc {vh:g}\nRh vh_source vh {REFERENCE_OHM:g}\n"
            f"Vl vl_source 0 dc {vl:g}\nRl vl_source vl {REFERENCE_OHM:g}")


def dac_capacitance_deck(corner, wires, dvdd):
    """vin's capacitance with the DAC's vin switches open, comparator parked and enabled, at three levels.

    C1 is held at VL through p1, because a C1 left floating follows vin through the leakage of its
    open switches and would count as part of vin's load.
    """
    body = [OPTIONS_BIAS, supplies(corner, dvdd), "Xbias vbp vbn vdd 0 bias", dac_references(1.3, 1.9),
            "Xdac vh vl vin 0 vdd 0 vdd vdd 0 0 vdd vdd 0 dac",
            "* vin floats; 1 GH sets its DC level and is 60 TOhm at the probe frequency",
            "Vhold hold 0 dc 1.6\nLhold hold vin 1G\nIprobe 0 vin dc 0 ac 1",
            channel_loads(corner, wires, comparator="enable"), "Venable enable 0 dc 0"]
    control = []
    for state, enable in (("parked", 0), ("enabled", corner.vdd)):
        control.append(f"alter Venable dc = {enable:g}")
        for index, level in enumerate(LEVELS):
            control.append(f"echo \"model-deck: vin load, comparator {state}, {level:g} V\"")
            control.append(f"alter Vhold dc = {level:g}\nop\nac lin 1 {PROBE_FREQUENCY:g} {PROBE_FREQUENCY:g}")
            control.append(f"let c_{state}_{index} = imag(1/v(vin))/(2*pi*{PROBE_FREQUENCY:g})\nprint c_{state}_{index}")
    return corner.deck("dac_capacitance", "model DAC hold node", "\n".join(body), "\n".join(control))


def read_dac_capacitance(log):
    names = [f"c_{state}_{index}" for state in ("parked", "enabled") for index in range(len(LEVELS))]
    values = spice.read_values(log, names)
    return {state: [values[f"c_{state}_{index}"] for index in range(len(LEVELS))] for state in ("parked", "enabled")}


class ChargeSchedule:
    """DAC phases in the order the controller gives them, slowed down so every kick decays.

    Each event records when the nodes are read before and after it.
    """

    PHASES = ("dac_reset", "p1_high", "p1_low", "p2")

    def __init__(self, conversions, vl, start_high):
        self.changes = {phase: [] for phase in self.PHASES}
        self.vh_points = [(0.0, start_high)]
        self.events = []
        self.vl = vl
        self.time = FIRST_RELEASE
        self.high = start_high
        self.p2_on = False
        self.set("dac_reset", 0.0, True)
        self.set("p1_low", 0.0, True)
        self.set("dac_reset", self.time, False)
        self.wait(SETTLE_WAIT)
        self.events.append({"kind": "reset", "previous": 0.0, "before": self.time - SETTLE_WAIT - 5e-9,
                            "after": self.time})
        self.set("p1_low", self.time, False)
        self.events.append({"kind": "select", "bit": 0, "before": self.time - 5e-9, "after": self.time + SELECT_WAIT})
        self.wait(SELECT_WAIT)
        for high, code in conversions:
            self.convert(high, code)

    def set(self, phase, time, level):
        self.changes[phase].append((time, level))

    def wait(self, duration):
        self.time += duration

    def convert(self, high, code):
        if high != self.high:
            self.vh_points += [(self.time, self.high), (self.time + 100e-9, high)]
            self.high = high
            self.wait(1e-6)
        if self.p2_on:
            self.set("p2", self.time, False)
            self.p2_on = False
            self.wait(CYCLE)
        self.set("dac_reset", self.time, True)
        self.set("dac_reset", self.time + CYCLE, False)
        self.events.append({"kind": "reset", "previous": self.time - 5e-9, "before": self.time + CYCLE - 5e-9,
                            "after": self.time + CYCLE + SETTLE_WAIT})
        self.wait(CYCLE + SETTLE_WAIT)
        for index in range(5):
            bit = code >> index & 1
            phase = "p1_high" if bit else "p1_low"
            self.set(phase, self.time, True)
            self.set(phase, self.time + CYCLE, False)
            self.events.append({"kind": "select", "bit": bit, "before": self.time + CYCLE - 5e-9,
                                "after": self.time + CYCLE + SELECT_WAIT})
            self.wait(CYCLE + SELECT_WAIT)
            last = index == 4
            before = self.time - 5e-9
            self.set("p2", self.time, True)
            if last:
                self.p2_on = True
                self.wait(LAST_WAIT)
                self.events.append({"kind": "last", "before": before, "after": self.time})
            else:
                self.set("p2", self.time + CYCLE, False)
                self.wait(CYCLE + SETTLE_WAIT)
                self.events.append({"kind": "transfer", "before": before, "after": self.time})

    @property
    def stop(self):
        return self.time + 0.1e-6

    def pwl(self, phase, inverted, level):
        """Logic source of a phase at dvdd, with the flop's 1 ns edge."""
        on, off = ("0", level) if inverted else (level, "0")
        changes = self.changes[phase]
        initial = any(time == 0.0 and state for time, state in changes)
        points = [(0.0, on if initial else off)]
        for time, state in changes:
            if time == 0.0:
                continue
            points += [(time, off if state else on), (time + LOGIC_EDGE, on if state else off)]
        return "pwl(" + " ".join(f"{t * 1e9:.4f}n {v}" for t, v in points) + ")"

    def vh_pwl(self):
        return "pwl(" + " ".join(f"{t * 1e9:.4f}n {v:g}" for t, v in self.vh_points) + ")"


def dac_charge_deck(corner, wires, dvdd, schedule):
    """The DAC through its level shifters, with every phase of a few slow conversions."""
    lines = [OPTIONS_TRANSIENT, supplies(corner, dvdd), "Xbias vbp vbn vdd 0 bias",
             f"Vh vh_source 0 {schedule.vh_pwl()}\nRh vh_source vh {REFERENCE_OHM:g}",
             f"Vl vl_source 0 dc {schedule.vl:g}\nRl vl_source vl {REFERENCE_OHM:g}"]
    lines.append("* phases from flop outputs through the level shifters")
    for phase in ChargeSchedule.PHASES:
        for suffix, inverted in (("", False), ("_b", True)):
            lines.append(f"V{phase}{suffix} {phase}{suffix}_q 0 {schedule.pwl(phase, inverted, '{dvdd}')}")
            lines.append(f"R{phase}{suffix} {phase}{suffix}_q {phase}{suffix} {wires['flop_ohm']:g}\n"
                         f"C{phase}{suffix} {phase}{suffix} 0 {wires['flop']:.6g}")
        lines.append(f"Xshift_{phase} {phase} {phase}_b {phase}_hv {phase}_hvb vdd dvdd 0 level_shift")
        lines.append(f"Cwire_{phase} {phase}_hv 0 {wires['phase']:.6g}\nCwire_{phase}b {phase}_hvb 0 {wires['phase']:.6g}")
    lines.append("Xdac vh vl vin dac_reset_hv dac_reset_hvb p1_high_hv p1_high_hvb p1_low_hv p1_low_hvb p2_hv p2_hvb vdd 0 dac")
    lines.append(channel_loads(corner, wires))
    control = ["save v(vin) v(xdac.share) v(vh) v(vl)",
               f"tran 2n {schedule.stop * 1e9:.1f}n 0 20n",
               "let vin = v(vin)\nlet share = v(xdac.share)\nlet vh = v(vh)\nlet vl = v(vl)",
               "wrdata charge.dat vin share vh vl"]
    return corner.deck("dac_charge", "model DAC switch charge", "\n".join(lines), "\n".join(control))


def settled(time, values, moment, spacing=READ_SPACING):
    """Limit of a single-exponential decay through three reads, the last at the moment.

    Where the reads do not decay steadily toward a limit, the last read is taken as it is.
    """
    first, second, third = (float(np.interp(moment - k * spacing, time, values)) for k in (2, 1, 0))
    earlier, later = second - first, third - second
    if earlier == 0.0:
        return third
    ratio = later / earlier
    if not 0.0 < ratio < 0.9:
        return third
    return third + later * ratio / (1 - ratio)


def read_dac_charge(folder, schedule):
    """Node levels before and after every event of the schedule.

    The follower's kick on the bias lines decays with a time constant near 0.5 us and moves vin
    through M1's gate until it has, so vin is taken as the limit its reads decay to.
    """
    table = spice.read_columns(Path(folder) / "charge.dat", ["time", "vin", "share", "vh", "vl"])
    time = table["time"]
    if time[-1] < schedule.stop - 1e-9:
        raise spice.SimulationError(f"dac_charge: the run ends at {time[-1]:.3g} s, before its last event")
    events = []
    for event in schedule.events:
        read = {}
        for moment in ("previous", "before", "after"):
            if moment not in event:
                continue
            read[moment] = {name: float(np.interp(event[moment], time, table[name])) for name in ("share", "vh", "vl")}
            read[moment]["vin"] = settled(time, table["vin"], event[moment])
        events.append(dict(event, **read))
    return events


# Follower's own noise, vin floating

def follower_noise_deck(corner, wires, dvdd, bias, level, code, point, m1):
    """Noise at fo with ideal bias lines, the DAC holding vin and the line switch open.

    It also gives the hold node's capacitance, the gain from vin to node a, and how much M1's gate
    charge moves with node a at the model's operating point. The charge model is not reciprocal,
    so the fixture drives the source and reads the gate.
    """
    body = [OPTIONS_BIAS, supplies(corner, dvdd),
            f"Vbp vbp 0 dc {bias['vbp']:.12g}", f"Vbn vbn 0 dc {bias['vbn']:.12g}", dac_references(1.3, 1.9),
            "Xdac vh vl vin 0 vdd 0 vdd 0 vdd vdd 0 vdd 0 dac",
            f"Vhold hold 0 dc {level:.9g} ac 1\nLhold hold vin 1G\nIprobe 0 vin dc 0 ac 1",
            channel_loads(corner, wires, code=code),
            "* M1 alone at the operating point, for its gate capacitance to node a",
            f"Vm1_source m1_source 0 dc {point.a:.9g} ac 1\nVm1_gate m1_gate 0 dc {point.vin:.9g}",
            fixture(m1, "m1", {"a": "m1_source", "vin": "m1_gate", "vss": "0"})]
    control = [
        "op",
        f"ac lin 1 {PROBE_FREQUENCY:g} {PROBE_FREQUENCY:g}",
        f"let c_hold_node = imag(1/v(vin))/(2*pi*{PROBE_FREQUENCY:g})\nprint c_hold_node",
        "let a_gain = real(v(xfollower.a)/v(vin))\nprint a_gain",
        f"let c_m1_gate = imag(i(Vm1_gate))/(2*pi*{PROBE_FREQUENCY:g})\nprint c_m1_gate",
        "echo \"model-deck: follower noise at fo\"",
        f"noise v(fo) vhold {NOISE_SWEEP}",
        "setplot noise1\nlet density = onoise_spectrum\nwrdata follower_noise.dat density",
    ]
    return corner.deck("follower_noise", "model follower noise", "\n".join(body), "\n".join(control))


def read_follower_noise(folder, log):
    values = spice.read_values(log, ["c_hold_node", "a_gain", "c_m1_gate"])
    columns = spice.read_columns(Path(folder) / "follower_noise.dat", ["frequency", "density"])
    return values, (columns["frequency"], columns["density"] ** 2)


# Transistor reference: the static bench's own sequence

def static_deck(corner, root, bench="static", parameters=""):
    """benches/static.spice, or another bench of the static sequence, with its includes inlined, $ROOT filled
    in, the corner's cells and any parameter lines after the header."""
    text = inline(root / "benches" / f"{bench}.spice", root)
    title, _, rest = text.partition("\n")
    vvp = root / "build" / "logic" / "sabuf_ctrl.vvp"
    if not vvp.is_file():
        raise spice.SimulationError(f"{vvp} is missing; make logic builds it")
    path = corner.folder / bench / f"{bench}.sp"
    path.parent.mkdir(exist_ok=True)
    path.write_text(f"{title}\n{spice.header_lines(corner.header, corner.netlist)}{parameters}{rest}")
    return path


def inline(path, root):
    """A deck with every relative .include replaced by the file's text, and $ROOT by the root."""
    lines = []
    for line in Path(path).read_text().replace("$ROOT", str(root)).splitlines():
        words = line.split()
        if words and words[0].lower() == ".include" and not words[1].startswith("/"):
            lines.append(inline(root / words[1].strip("\"'"), root))
        elif line.strip().lower() == ".endc" and not lines_have_done(lines):
            lines.append(f"echo \"{spice.DONE}\"")
            lines.append(line)
        else:
            lines.append(line)
    return "\n".join(lines)


def lines_have_done(lines):
    return any(spice.DONE in line for line in lines)
