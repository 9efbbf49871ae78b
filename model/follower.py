# Follower DC model

from dataclasses import dataclass, field, replace

import numpy as np
from scipy.interpolate import CubicSpline, RectBivariateSpline
from scipy.optimize import brentq, root

from model.calibration import CODES, check_code

TOLERANCE_UA = 1e-7


class ModelError(Exception):
    """A model that cannot be built or solved from its inputs."""


def positive(current, name):
    current = np.asarray(current, dtype=float)
    if np.any(current <= 0):
        raise ModelError(f"{name}: the swept current is not positive everywhere")
    return current


class PairDevice:
    """Source current of a follower device against Vsg and Vsd, its drain on vss."""

    def __init__(self, vsd_axis, vsg_axis, current, name="pair device"):
        current = positive(current, name)
        if current.shape != (len(vsd_axis), len(vsg_axis)):
            raise ModelError(f"{name}: the current grid does not match its axes")
        self.name = name
        self.vsd_range = (vsd_axis[0], vsd_axis[-1])
        self.vsg_range = (vsg_axis[0], vsg_axis[-1])
        self.spline = RectBivariateSpline(vsd_axis, vsg_axis, np.log(current), kx=3, ky=3)

    def check(self, vsg, vsd):
        if not (self.vsg_range[0] <= vsg <= self.vsg_range[1] and self.vsd_range[0] <= vsd <= self.vsd_range[1]):
            raise ModelError(f"{self.name}: Vsg {vsg:.3f} V, Vsd {vsd:.3f} V lies outside its sweep")

    def current(self, vsg, vsd):
        self.check(vsg, vsd)
        return float(np.exp(self.spline.ev(vsd, vsg)))

    def conductances(self, vsg, vsd):
        """gm and gds at a point."""
        current = self.current(vsg, vsd)
        return (current * float(self.spline.ev(vsd, vsg, dy=1)), current * float(self.spline.ev(vsd, vsg, dx=1)))

    def vsg(self, current, vsd):
        """Vsg that carries a current at a Vsd."""
        return brentq(lambda v: np.log(self.current(v, vsd)) - np.log(current), *self.vsg_range, xtol=1e-12)


class Diode:
    """Current of a diode-connected follower device against its Vsg."""

    def __init__(self, vsg, current, name="diode"):
        current = positive(current, name)
        self.name = name
        self.range = (vsg[0], vsg[-1])
        self.spline = CubicSpline(vsg, np.log(current))

    def current(self, vsg):
        if not self.range[0] <= vsg <= self.range[1]:
            raise ModelError(f"{self.name}: Vsg {vsg:.3f} V lies outside its sweep")
        return float(np.exp(self.spline(vsg)))

    def conductance(self, vsg):
        return self.current(vsg) * float(self.spline(vsg, 1))

    def vsg(self, current):
        return brentq(lambda v: np.log(self.current(v)) - np.log(current), *self.range, xtol=1e-12)


class Source:
    """Current of a source or sink against its drain node, and against a small shift of its gate.

    A source swept without the gate shift (shifted None) has no transconductance.
    """

    def __init__(self, voltage, current, shifted, shift, name="source"):
        self.name = name
        self.range = (voltage[0], voltage[-1])
        self.spline = CubicSpline(voltage, current)
        self.gate_spline = None
        if shifted is not None:
            self.gate_spline = CubicSpline(voltage, (np.asarray(shifted) - np.asarray(current)) / shift)

    def check(self, voltage):
        if not self.range[0] <= voltage <= self.range[1]:
            raise ModelError(f"{self.name}: {voltage:.3f} V lies outside its sweep")

    def current(self, voltage):
        self.check(voltage)
        return float(self.spline(voltage))

    def conductance(self, voltage):
        """Change of current with the drain node."""
        self.check(voltage)
        return float(self.spline(voltage, 1))

    def transconductance(self, voltage):
        """Change of current with the gate line."""
        self.check(voltage)
        if self.gate_spline is None:
            raise ModelError(f"{self.name} was swept without a gate shift, so it has no transconductance")
        return float(self.gate_spline(voltage))


@dataclass
class TrimDac:
    """Trim sinks on node b: group j sinks while bit j of the code is low, the half unit while searching.

    base is the current with every group off (the balance source, negative as it flows out), or None.
    """

    groups: dict  # "4" to "0" and "half" -> Source, each without the base
    base: Source = None

    def active(self, code, half):
        check_code(code)
        names = [str(bit) for bit in range(5) if not code >> bit & 1]
        return names + (["half"] if half else [])

    def parts(self, code, half):
        return [self.groups[name] for name in self.active(code, half)] + ([self.base] if self.base else [])

    def current(self, code, half, voltage):
        return sum(part.current(voltage) for part in self.parts(code, half))

    def conductance(self, code, half, voltage):
        return sum(part.conductance(voltage) for part in self.parts(code, half))

    def transconductance(self, code, half, voltage):
        return sum(part.transconductance(voltage) for part in self.parts(code, half))


@dataclass
class OperatingPoint:
    vin: float
    code: int
    half: bool
    a: float
    b: float
    c: float
    fo: float
    currents: dict = field(default_factory=dict)

    @property
    def offset(self):
        return self.fo - self.vin


@dataclass
class Follower:
    """V_fo = vin + (Vsg1 - Vsg2) + (Vsg3 - Vsg4), solved by KCL at nodes a, b, c and fo."""

    m1: PairDevice
    m2: Diode
    m3: PairDevice
    m4: Diode
    pa: Source
    po: Source
    nc: Source
    trim: TrimDac

    def residuals(self, nodes, vin, code, half):
        a, b, c, fo = nodes
        i1 = self.m1.current(a - vin, a)
        i2 = self.m2.current(a - b)
        i4 = self.m4.current(b - c)
        i3 = self.m3.current(fo - c, fo)
        return np.array([
            self.pa.current(a) - i1 - i2,
            i2 - i4 - self.trim.current(code, half, b),
            i4 - self.nc.current(c),
            self.po.current(fo) - i3,
        ]) * 1e6

    def solve(self, vin, code, half=False, guess=None):
        """Node voltages at one input level and trim setting."""
        check_code(code)
        start = guess if guess is not None else self.first_guess(vin)
        try:
            result = root(self.residuals, start, args=(vin, code, half), method="hybr", options={"xtol": 1e-13})
        except ModelError as error:
            raise ModelError(f"at vin {vin:.4f} V, code {code}: {error}") from error
        if not result.success or np.max(np.abs(result.fun)) > TOLERANCE_UA:
            raise ModelError(f"no DC solution at vin {vin:.4f} V, code {code}: {result.message}")
        a, b, c, fo = (float(value) for value in result.x)
        currents = {"M1": self.m1.current(a - vin, a), "M2": self.m2.current(a - b), "M4": self.m4.current(b - c),
                    "M3": self.m3.current(fo - c, fo), "Pa": self.pa.current(a), "Po": self.po.current(fo),
                    "Nc": self.nc.current(c), "trim": self.trim.current(code, half, b)}
        return OperatingPoint(vin, code, half, a, b, c, fo, currents)

    def first_guess(self, vin):
        """Every stage at the Vsg of half the Pa current, a start the solver refines."""
        share = 0.5 * self.pa.current(min(max(vin + 1.0, self.pa.range[0]), self.pa.range[1]))
        drop = self.m2.vsg(share)
        return np.array([vin + drop, vin, vin - drop, vin])

    def offset(self, vin, code, half=False):
        """fo - vin in volts."""
        return self.solve(vin, code, half).offset

    def offsets(self, levels, code, half=False):
        return np.array([self.offset(level, code, half) for level in levels])

    def trim_offsets(self, vin, half=False):
        """Offset at every trim code, at one input level."""
        return np.array([self.offset(vin, code, half) for code in range(CODES)])


# Gain error and its parts

class HeldSource:
    """A source whose current stays at its value at one drain voltage."""

    def __init__(self, source, voltage):
        self.source = source
        self.voltage = voltage
        self.name = f"{source.name} held at {voltage:.3f} V"
        self.range = source.range

    def current(self, voltage):
        self.source.check(voltage)
        return self.source.current(self.voltage)

    def conductance(self, voltage):
        return 0.0

    def transconductance(self, voltage):
        return self.source.transconductance(self.voltage)


class HeldPair:
    """A follower device whose current takes its Vsd at one value, whatever its source node."""

    def __init__(self, device, vsd):
        self.device = device
        self.vsd = vsd

    def current(self, vsg, vsd):
        return self.device.current(vsg, self.vsd)


GAIN_PARTS = ("nc", "pa", "po", "trim", "m1", "m3")


def gain_error(model, low, high, code):
    """fo - vin at the high level minus that at the low level, in volts."""
    return model.offset(high, code) - model.offset(low, code)


def gain_parts(model, low, high, code):
    """The gain error, and the share of it that each device's drain voltage gives.

    Each part is the gain error less that of the same follower with one device's current held at its
    value at the middle level: a source at its drain node there, M1 and M3 at their Vsd there.
    """
    total = gain_error(model, low, high, code)
    point = model.solve(0.5 * (low + high), code)
    held = {
        "nc": {"nc": HeldSource(model.nc, point.c)},
        "pa": {"pa": HeldSource(model.pa, point.a)},
        "po": {"po": HeldSource(model.po, point.fo)},
        "trim": {"trim": TrimDac({name: HeldSource(group, point.b) for name, group in model.trim.groups.items()},
                                 HeldSource(model.trim.base, point.b) if model.trim.base else None)},
        "m1": {"m1": HeldPair(model.m1, point.a)},
        "m3": {"m3": HeldPair(model.m3, point.fo)},
    }
    parts = {}
    for name in GAIN_PARTS:
        other = replace(model, **held[name])
        parts[name] = total - gain_error(other, low, high, code)
    return total, parts
