"""S-parameter figures: mixed mode, Rollett stability and band limits.

The rf bench runs ngspice's .sp analysis with ports 1 and 2 on the input
(p, n) and 3 and 4 on the output (p, n), every port 50 ohm, and writes

    set wr_singlescale
    set wr_vecnames
    wrdata FILE S_1_1 S_1_2 ... S_4_4

so that the file has a header line (frequency, then every name twice) and
one row a frequency: the frequency in Hz and the real and imaginary part of
each S_i_j. The order of the vectors does not matter, but all n*n must be there.
"""

import re

import numpy as np

from measure import MeasureError
from measure.checks import finite_array, finite_number, increasing_axis, same_length
from measure.spice_data import read_wrdata

# single-ended (1, 2, 3, 4) to mixed mode (d1, d2, c1, c2)
_MIXED = np.array(
    [
        [1, -1, 0, 0],
        [0, 0, 1, -1],
        [1, 1, 0, 0],
        [0, 0, 1, 1],
    ]
) / np.sqrt(2)

_NAME = re.compile(r"^s_(\d+)_(\d+)$")


class Sweep:
    """Frequencies in Hz and an (N, n, n) complex S matrix a frequency."""

    def __init__(self, frequency, s):
        self.frequency = increasing_axis(frequency, "frequency", minimum_length=1)
        self.s = finite_array(s, "S matrix", dtype=complex)
        if self.s.ndim != 3 or self.s.shape[1] != self.s.shape[2]:
            raise MeasureError(f"S matrix must have shape (N, n, n), got {self.s.shape}")
        same_length(self.frequency, self.s, "frequency", "S matrix")

    @property
    def ports(self):
        return self.s.shape[1]


def read_sweep(path):
    """Read a wrdata file of S_i_j vectors into a Sweep."""
    scale_name, frequency, vectors = read_wrdata(path)
    if scale_name.lower() != "frequency":
        raise MeasureError(f"{path} is not a frequency sweep (scale {scale_name})")

    entries = {}
    for name, values in vectors.items():
        match = _NAME.match(name.lower())
        if not match:
            raise MeasureError(f"{path} holds {name}, which is not an S_i_j vector")
        if not np.iscomplexobj(values):
            raise MeasureError(f"{path} holds {name} as a real vector")
        entries[(int(match.group(1)), int(match.group(2)))] = values

    ports = int(round(np.sqrt(len(entries))))
    wanted = {(i, j) for i in range(1, ports + 1) for j in range(1, ports + 1)}
    if set(entries) != wanted:
        raise MeasureError(f"{path} does not hold a full set of S_i_j for {ports} ports")

    s = np.empty((len(frequency), ports, ports), dtype=complex)
    for (i, j), values in entries.items():
        s[:, i - 1, j - 1] = values
    return Sweep(frequency, s)


def mixed_mode(s):
    """Split a single-ended 4-port into Sdd, Scc, Sdc and Scd, each (N, 2, 2).

    Ports 1, 2 are input p, n and 3, 4 output p, n, each 50 ohm. The
    differential ports then sit at 100 ohm and the common-mode ports at
    25 ohm, so no renormalization is needed.
    """
    s = finite_array(s, "S matrix", dtype=complex)
    if s.ndim == 2:
        s = s[np.newaxis]
    if s.shape[1:] != (4, 4):
        raise MeasureError(f"mixed mode needs a 4-port, got shape {s.shape}")
    mixed = _MIXED @ s @ _MIXED.T
    return {
        "dd": mixed[:, 0:2, 0:2],
        "dc": mixed[:, 0:2, 2:4],
        "cd": mixed[:, 2:4, 0:2],
        "cc": mixed[:, 2:4, 2:4],
    }


def rollett(s2):
    """Rollett K and |Delta| of a 2-port, one value a frequency."""
    s2 = finite_array(s2, "2-port S matrix", dtype=complex)
    if s2.ndim == 2:
        s2 = s2[np.newaxis]
    if s2.shape[1:] != (2, 2):
        raise MeasureError(f"Rollett K needs a 2-port, got shape {s2.shape}")
    s11, s12, s21, s22 = s2[:, 0, 0], s2[:, 0, 1], s2[:, 1, 0], s2[:, 1, 1]
    delta = np.abs(s11 * s22 - s12 * s21)
    loop = np.abs(s12 * s21)
    if np.any(loop == 0):
        raise MeasureError("S12 S21 is zero, so K is undefined")
    k = (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + delta**2) / (2 * loop)
    return k, delta


def db(values):
    """20 log10 of a magnitude. A zero raises instead of giving minus infinity."""
    magnitude = np.abs(finite_array(values, "values", dtype=complex))
    if np.any(magnitude == 0):
        raise MeasureError("zero magnitude has no value in dB")
    return 20 * np.log10(magnitude)


def value_at(frequency, values, target):
    """Linear interpolation of a real figure at one frequency inside the sweep."""
    frequency = increasing_axis(frequency, "frequency")
    values = finite_array(values, "values")
    same_length(frequency, values, "frequency", "values")
    target = finite_number(target, "frequency point", positive=True)
    if not frequency[0] <= target <= frequency[-1]:
        raise MeasureError(f"{target:g} Hz lies outside the sweep {frequency[0]:g} to {frequency[-1]:g} Hz")
    return float(np.interp(target, frequency, values))


def db_at(frequency, values, target):
    """Magnitude in dB at one frequency, interpolated in dB."""
    return value_at(frequency, db(values), target)


def band(frequency, values, low, high):
    """The figure inside [low, high], with the band edges interpolated."""
    frequency = increasing_axis(frequency, "frequency")
    values = finite_array(values, "values")
    same_length(frequency, values, "frequency", "values")
    low = finite_number(low, "band start", positive=True)
    high = finite_number(high, "band stop", positive=True)
    if low >= high:
        raise MeasureError(f"band start {low:g} Hz is not below band stop {high:g} Hz")
    inside = (frequency > low) & (frequency < high)
    edges = [value_at(frequency, values, low), value_at(frequency, values, high)]
    return np.concatenate([edges, values[inside]])


def worst_db_over_band(frequency, values, low, high):
    """Highest magnitude in dB over a band, for example the worst S11."""
    return float(np.max(band(frequency, db(values), low, high)))


def ripple_db_over_band(frequency, values, low, high):
    """Highest minus lowest magnitude in dB over a band, for example the S21 ripple."""
    inside = band(frequency, db(values), low, high)
    return float(np.max(inside) - np.min(inside))


def minimum_over_band(frequency, values, low, high):
    """Lowest value of a real figure over a band, for example K."""
    return float(np.min(band(frequency, values, low, high)))
