# Charge-redistribution DAC model

from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

BITS = 5


class DacError(Exception):
    """DAC parameters that cannot be taken from their runs."""


def ideal_level(code, vl, vh):
    """The DAC equation, VL + code (VH - VL) / 32."""
    if not 0 <= code < 2 ** BITS:
        raise ValueError(f"code {code} is outside 0 to {2 ** BITS - 1}")
    return vl + code * (vh - vl) / 2 ** BITS


def bits_of(code):
    """Bits in the order the DAC takes them, LSB first."""
    return [code >> bit & 1 for bit in range(BITS)]


@dataclass(frozen=True)
class Capacitance:
    """A node capacitance that may change linearly with the node voltage, C(V) = c0 + c1 (V - v0)."""

    c0: float
    c1: float = 0.0
    v0: float = 0.0

    @classmethod
    def from_levels(cls, levels, values):
        levels = np.asarray(levels, dtype=float)
        values = np.asarray(values, dtype=float)
        if len(levels) != len(values) or len(levels) == 0:
            raise DacError("a capacitance needs one value at each level")
        if np.any(values <= 0):
            raise DacError("a measured capacitance is not positive")
        if len(levels) == 1:
            return cls(float(values[0]), 0.0, float(levels[0]))
        slope, intercept = np.polyfit(levels - levels.mean(), values, 1)
        return cls(float(intercept), float(slope), float(levels.mean()))

    def at(self, voltage):
        return self.c0 + self.c1 * (voltage - self.v0)

    def charge(self, voltage):
        """Charge from v0 to a voltage."""
        step = voltage - self.v0
        return self.c0 * step + 0.5 * self.c1 * step ** 2


def solve_level(total, vin_capacitance, share_farad):
    """Voltage of vin and C1 joined that holds a total charge."""
    def excess(voltage):
        return vin_capacitance.charge(voltage) + share_farad * voltage - total
    return brentq(excess, -5.0, 10.0, xtol=1e-12)


@dataclass(frozen=True)
class Curve:
    """A switch charge against a level or a step, interpolated, constant beyond the ends."""

    points: tuple
    charges: tuple

    @classmethod
    def from_points(cls, pairs):
        if not pairs:
            raise DacError("a switch charge was never measured")
        merged = {}
        for point, charge in pairs:
            merged.setdefault(round(point, 4), []).append(charge)
        points = sorted(merged)
        return cls(tuple(points), tuple(float(np.mean(merged[point])) for point in points))

    def at(self, point):
        return float(np.interp(point, self.points, self.charges))


NO_CHARGE = Curve((0.0,), (0.0,))


@dataclass(frozen=True)
class Dac:
    """C1 charged to VH or VL and shared with vin, LSB first, with the charge each switch leaves.

    With no switch charge and C1 equal to the vin node, each transfer halves the distance to the
    selected reference: V_m = (V_{m-1} + VL + D_m (VH - VL)) / 2, and the last level is
    VL + code (VH - VL) / 32.

    The reset and transfer charges are taken against the step that the switch sees, because most
    of them is the follower's kick through M1's gate, stored when the switch opens. The select
    charge is taken against the reference level and the last charge against the joined level.
    """

    vin_capacitance: Capacitance
    share_farad: float
    reset_charge: Curve = NO_CHARGE
    high_charge: Curve = NO_CHARGE
    low_charge: Curve = NO_CHARGE
    transfer_charge: Curve = NO_CHARGE
    last_charge: Curve = NO_CHARGE

    @staticmethod
    def release(level, charge, capacitance):
        """vin once a switch that held it at a level opens and leaves a charge on it."""
        target = capacitance.charge(level) + charge
        return brentq(lambda v: capacitance.charge(v) - target, -5.0, 10.0, xtol=1e-12)

    def reset(self, vl, previous, capacitance):
        return self.release(vl, self.reset_charge.at(vl - previous), capacitance)

    def select(self, bit, vl, vh):
        """C1 after p1 opens at VH or VL."""
        reference = vh if bit else vl
        curve = self.high_charge if bit else self.low_charge
        return reference + curve.at(reference) / self.share_farad

    def transfer(self, vin, share, last, capacitance):
        """vin after a transfer; after the last one p2 stays on and vin is the joined level."""
        total = capacitance.charge(vin) + self.share_farad * share
        joined = solve_level(total, capacitance, self.share_farad)
        if last:
            return solve_level(total + self.last_charge.at(joined), capacitance, self.share_farad)
        return self.release(joined, self.transfer_charge.at(share - vin), capacitance)

    def convert(self, code, vl, vh, previous=None, capacitance=None):
        """vin at the end of a conversion that starts from a previous level (default VL)."""
        capacitance = capacitance or self.vin_capacitance
        vin = self.reset(vl, vl if previous is None else previous, capacitance)
        bits = bits_of(code)
        for index, bit in enumerate(bits):
            vin = self.transfer(vin, self.select(bit, vl, vh), index == len(bits) - 1, capacitance)
        return vin

    def mid_scale(self, vl, vh, capacitance):
        """vin held after the calibration's load: reset from power-up, C1 at VH, one transfer, p2 open."""
        vin = self.reset(vl, vl, capacitance)
        return self.transfer(vin, self.select(1, vl, vh), False, capacitance)


def share_capacitance(transfers, vin_capacitance):
    """C1 from transfers whose p2 opened again: the charge that vin gains is the charge that C1 loses.

    transfers: (vin before, C1 before, vin after, C1 after).
    """
    estimates = []
    for vin_before, share_before, vin_after, share_after in transfers:
        drop = share_before - share_after
        if abs(drop) < 0.02:
            continue
        estimates.append((vin_capacitance.charge(vin_after) - vin_capacitance.charge(vin_before)) / drop)
    if not estimates:
        raise DacError("no transfer moved C1 by 20 mV or more, so C1 cannot be read")
    if min(estimates) <= 0:
        raise DacError("a transfer gave a C1 that is not positive")
    return float(np.mean(estimates)), float(np.ptp(estimates))


def from_events(events, vin_capacitance):
    """A Dac from the levels read around each switch event of the slow conversions."""
    kinds = {kind: [event for event in events if event["kind"] == kind]
             for kind in ("reset", "select", "transfer", "last")}
    for kind, found in kinds.items():
        if not found:
            raise DacError(f"the switch-charge run has no {kind} event")
    transfers = [(e["before"]["vin"], e["before"]["share"], e["after"]["vin"], e["after"]["share"])
                 for e in kinds["transfer"]]
    share, spread = share_capacitance(transfers, vin_capacitance)
    charge = vin_capacitance.charge

    resets = [(e["after"]["vl"] - e["previous"]["vin"], charge(e["after"]["vin"]) - charge(e["after"]["vl"]))
              for e in kinds["reset"]]
    highs = [(e["after"]["vh"], share * (e["after"]["share"] - e["after"]["vh"])) for e in kinds["select"] if e["bit"]]
    lows = [(e["after"]["vl"], share * (e["after"]["share"] - e["after"]["vl"])) for e in kinds["select"] if not e["bit"]]
    moved, lasts = [], []
    for e in kinds["transfer"]:
        before, after = e["before"], e["after"]
        joined = solve_level(charge(before["vin"]) + share * before["share"], vin_capacitance, share)
        moved.append((before["share"] - before["vin"], charge(after["vin"]) - charge(joined)))
    for e in kinds["last"]:
        before, after = e["before"], e["after"]
        total = charge(before["vin"]) + share * before["share"]
        joined = solve_level(total, vin_capacitance, share)
        lasts.append((joined, charge(after["vin"]) + share * after["vin"] - total))
    dac = Dac(vin_capacitance, share, Curve.from_points(resets), Curve.from_points(highs), Curve.from_points(lows),
              Curve.from_points(moved), Curve.from_points(lasts))
    return dac, spread
