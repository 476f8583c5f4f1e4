"""Parameters of the behavioural model from block simulations, and the file that carries them."""

import math
import re

import numpy as np

from measure import MeasureError
from measure.checks import finite_array, finite_number, same_length


def dac_line(codes, currents):
    """(unit current, zero-code current in units) of a DAC sweep, by a least-squares line.

    The sweep must hold every code once and rise with the code.
    """
    codes = finite_array(codes, "codes", minimum_length=2)
    currents = finite_array(currents, "DAC currents", minimum_length=2)
    same_length(codes, currents, "codes", "DAC currents")
    order = np.argsort(codes)
    codes, currents = codes[order], currents[order]
    if np.any(np.diff(codes) <= 0):
        raise MeasureError("the sweep repeats a code")
    if np.any(np.diff(currents) <= 0):
        raise MeasureError("the DAC current does not rise with the code")
    slope, intercept = np.polyfit(codes, currents, 1)
    return float(slope), float(intercept / slope)


def current_ratio(reference, output):
    """Output current over reference current, a least-squares line through the origin."""
    reference = finite_array(reference, "reference currents")
    output = finite_array(output, "output currents")
    same_length(reference, output, "reference currents", "output currents")
    if np.any(reference <= 0) or np.any(output <= 0):
        raise MeasureError("currents must be positive")
    return float(np.dot(reference, output) / np.dot(reference, reference))


def slope_db_per_decade(currents, gains_db):
    """Least-squares slope of a gain in dB against the decade of its bias current."""
    currents = finite_array(currents, "bias currents", minimum_length=2)
    gains_db = finite_array(gains_db, "gains")
    same_length(currents, gains_db, "bias currents", "gains")
    if np.any(currents <= 0):
        raise MeasureError("bias currents must be positive")
    if len(set(currents.tolist())) < 2:
        raise MeasureError("a slope needs two different bias currents")
    slope, _ = np.polyfit(np.log10(currents), gains_db, 1)
    return float(slope)


def staircase_threshold(steps, decisions):
    """Input of a rising staircase at which a comparator's decision turns from high to low.

    The threshold is the midpoint of the last high step and the first low step. The decisions
    must start high, end low and change exactly once.
    """
    steps = finite_array(steps, "staircase steps", minimum_length=2)
    if decisions is None:
        raise MeasureError("decisions are missing")
    decisions = [bool(decision) for decision in decisions]
    same_length(steps, decisions, "staircase steps", "decisions")
    if np.any(np.diff(steps) <= 0):
        raise MeasureError("the staircase must rise")
    changes = [index for index in range(1, len(decisions)) if decisions[index] != decisions[index - 1]]
    if not decisions[0] or decisions[-1] or len(changes) != 1:
        raise MeasureError(f"decisions {''.join('1' if d else '0' for d in decisions)} do not change once from high to low")
    first_low = changes[0]
    return float((steps[first_low - 1] + steps[first_low]) / 2)


NAME = re.compile(r"^[a-z][a-z0-9_]*$")


def write_params(path, values, first_line):
    """Write name value lines under a comment line."""
    lines = [f"# {first_line}"]
    for name, value in values.items():
        if not NAME.match(name):
            raise MeasureError(f"{name!r} is not a parameter name")
        lines.append(f"{name} {finite_number(value, name):.9g}")
    with open(path, "w", encoding="ascii") as handle:
        handle.write("\n".join(lines) + "\n")


def read_params(path):
    """{name: value} from a parameter file; comment lines start with #."""
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    values = {}
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 2 or not NAME.match(fields[0]):
            raise MeasureError(f"{path}:{number}: expected 'name value', got {line!r}")
        if fields[0] in values:
            raise MeasureError(f"{path}:{number}: {fields[0]} is set twice")
        try:
            value = float(fields[1])
        except ValueError:
            raise MeasureError(f"{path}:{number}: {fields[1]!r} is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}:{number}: {fields[0]} is not finite")
        values[fields[0]] = value
    if not values:
        raise MeasureError(f"{path} holds no parameters")
    return values


def relative_covariance(nominal, samples):
    """Covariance of the samples' relative deviations from the nominal values.

    nominal is a sequence of n values, samples an array of m runs by n values (m of 2 or more).
    """
    nominal = finite_array(nominal, "nominal values")
    if np.any(nominal == 0):
        raise MeasureError("a nominal value is zero, so it has no relative deviation")
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 2 or samples.shape[1] != len(nominal) or samples.shape[0] < 2:
        raise MeasureError(f"need two or more samples of {len(nominal)} values, got shape {samples.shape}")
    if not np.all(np.isfinite(samples)):
        raise MeasureError("a sample value is not a finite number")
    deviations = samples / nominal - 1
    return np.atleast_2d(np.cov(deviations, rowvar=False, ddof=1))
