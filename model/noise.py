# Output noise model

from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23

NODES = ("a", "b", "c", "fo")
INPUTS = ("vin", "vbp", "vbn", "fo_current")


class NoiseError(Exception):
    """Spectra or parameters that cannot be combined."""


def power_law_integral(frequency, density):
    """Integral of a spectral density taken as a power law between points, as ngspice sums .noise."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if len(frequency) < 2 or len(frequency) != len(density):
        raise NoiseError("a spectrum needs two or more points, one density at each frequency")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise NoiseError("the frequencies do not rise from above zero")
    if np.any(density <= 0) or not np.all(np.isfinite(density)):
        raise NoiseError("a noise density is not positive and finite")
    total = 0.0
    for f1, f2, s1, s2 in zip(frequency[:-1], frequency[1:], density[:-1], density[1:]):
        exponent = np.log(s2 / s1) / np.log(f2 / f1)
        if abs(exponent + 1) < 1e-9:
            total += s1 * f1 * np.log(f2 / f1)
        else:
            total += s1 * f1 / (exponent + 1) * ((f2 / f1) ** (exponent + 1) - 1)
    return total


@dataclass(frozen=True)
class SmallSignal:
    """Derivatives of each branch current at one operating point of the follower."""

    gm1: float
    gds1: float
    g2: float
    g4: float
    gm3: float
    gds3: float
    pa_drain: float
    pa_gate: float
    po_drain: float
    po_gate: float
    nc_drain: float
    nc_gate: float
    trim_drain: float
    trim_gate: float

    @classmethod
    def at(cls, follower, point):
        gm1, gds1 = follower.m1.conductances(point.a - point.vin, point.a)
        gm3, gds3 = follower.m3.conductances(point.fo - point.c, point.fo)
        return cls(gm1, gds1, follower.m2.conductance(point.a - point.b), follower.m4.conductance(point.b - point.c),
                   gm3, gds3, follower.pa.conductance(point.a), follower.pa.transconductance(point.a),
                   follower.po.conductance(point.fo), follower.po.transconductance(point.fo),
                   follower.nc.conductance(point.c), follower.nc.transconductance(point.c),
                   follower.trim.conductance(point.code, point.half, point.b),
                   follower.trim.transconductance(point.code, point.half, point.b))

    def gains(self, coupling=0.0):
        """Change of each node per unit of each input, with vin held (coupling 0) or floating.

        The vin column is the gain from a held vin; with vin floating it has no meaning.
        A floating vin follows node a by the coupling k, M1's gate charge per volt of node a over
        vin's whole capacitance, so M1 pulls node a with gm1 (1 - k) instead of gm1.
        KCL, currents into each node:
          a:  dI_Pa - gm1 (v_a - v_in) - gds1 v_a - g2 (v_a - v_b) = 0
          b:  g2 (v_a - v_b) - g4 (v_b - v_c) - dI_trim = 0
          c:  g4 (v_b - v_c) - dI_Nc = 0
          fo: dI_Po - gm3 (v_fo - v_c) - gds3 v_fo + i_fo = 0
        """
        nodes = np.array([
            [self.pa_drain - self.gm1 * (1 - coupling) - self.gds1 - self.g2, self.g2, 0.0, 0.0],
            [self.g2, -self.g2 - self.g4 - self.trim_drain, self.g4, 0.0],
            [0.0, self.g4, -self.g4 - self.nc_drain, 0.0],
            [0.0, 0.0, self.gm3, self.po_drain - self.gm3 - self.gds3],
        ])
        inputs = np.array([
            [self.gm1, self.pa_gate, 0.0, 0.0],
            [0.0, 0.0, -self.trim_gate, 0.0],
            [0.0, 0.0, -self.nc_gate, 0.0],
            [0.0, self.po_gate, 0.0, 1.0],
        ])
        solution = np.linalg.solve(nodes, -inputs)
        return {node: dict(zip(INPUTS, solution[row])) for row, node in enumerate(NODES)}


def line_transfer(frequency, source_ohm, line_ohm, line_farad):
    """fo to the far end of the line, through the follower's output resistance and the line."""
    return 1.0 / (1.0 + 2j * np.pi * np.asarray(frequency) * line_farad * (source_ohm + line_ohm))


def same_grid(*spectra):
    first = spectra[0][0]
    for frequency, _ in spectra[1:]:
        if len(frequency) != len(first) or not np.allclose(frequency, first, rtol=1e-6):
            raise NoiseError("the spectra are not on one frequency grid")
    return first


def far_end_spectrum(follower_spectrum, bias_spectrum, out_ohm, series_ohm, line_ohm, line_farad, temperature):
    """Far-end noise density, V^2/Hz, and each part of it, all through the line.

    S_far = |H|^2 (S_fo + S_bias + 4kT (R_line + R_switch)), where S_bias is the density of
    G_p v_bp + G_n v_bn and H is the line's low-pass seen from fo.
    """
    frequency = same_grid(follower_spectrum, bias_spectrum)
    kelvin = temperature + 273.15
    parts = {
        "follower": np.asarray(follower_spectrum[1]),
        "bias": np.asarray(bias_spectrum[1]),
        "line": np.full(len(frequency), 4 * BOLTZMANN * kelvin * (line_ohm + series_ohm)),
    }
    transfer = np.abs(line_transfer(frequency, out_ohm + series_ohm, line_ohm, line_farad)) ** 2
    total = transfer * sum(parts.values())
    return frequency, total, {name: transfer * part for name, part in parts.items()}
