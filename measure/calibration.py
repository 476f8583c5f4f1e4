"""Calibration figures from a code sweep of the replica current."""

import numpy as np

from measure import MeasureError
from measure.checks import finite_array, finite_number

CODE_BITS = 5
FULL_SCALE = 2**CODE_BITS - 1


def _code(value, name):
    if isinstance(value, (bool, np.bool_)):
        raise MeasureError(f"{name} is not a code: {value!r}")
    number = finite_number(value, name)
    if number != round(number) or not 0 <= number <= FULL_SCALE:
        raise MeasureError(f"{name} must be a whole number from 0 to {FULL_SCALE}, got {value!r}")
    return int(round(number))


def closest_code(codes, currents, target):
    """The swept code whose replica current is closest to the target current.

    A tie goes to the lower code.
    """
    codes, currents = _sweep(codes, currents, "replica currents")
    if np.any(currents <= 0):
        raise MeasureError("replica currents must be positive")
    target = finite_number(target, "reference target", positive=True)

    distance = np.abs(currents - target)
    nearest = np.flatnonzero(distance == distance.min())
    return int(codes[nearest].min())


def calibration_error_lsb(calibrated_code, best_code):
    """Distance in LSB between the code the loop chose and the closest swept code."""
    return abs(_code(calibrated_code, "calibrated code") - _code(best_code, "closest code"))


def code_margin(best_code):
    """Distance of the closest code from the nearer end of the range (0 or 31)."""
    code = _code(best_code, "closest code")
    return min(code, FULL_SCALE - code)


def code_step_percent(codes, drops, reference, closest):
    """Replica drop step from the closest code to the next code, in percent of the reference drop.

    At code 31 the step down to code 30 is taken, since there is no next code.
    """
    codes, drops = _sweep(codes, drops, "replica drops")
    reference = finite_number(reference, "reference drop", positive=True)
    closest = _code(closest, "closest code")
    following = closest + 1 if closest < FULL_SCALE else closest - 1
    for code in (closest, following):
        if code not in codes:
            raise MeasureError(f"the sweep has no code {code}")
    upper, lower = max(closest, following), min(closest, following)
    step = drops[codes == upper][0] - drops[codes == lower][0]
    # A drop that falls as the code rises is a broken DAC, not a small step.
    if step <= 0:
        raise MeasureError(f"the replica drop does not rise from code {lower} to code {upper}")
    return float(100 * step / reference)


def _sweep(codes, values, what):
    """Swept codes and one value a code, checked: same length, whole codes, none repeated."""
    codes = finite_array(codes, "codes", minimum_length=2)
    values = finite_array(values, what, minimum_length=2)
    if codes.ndim != 1 or codes.shape != values.shape:
        raise MeasureError(f"codes {codes.shape} and {what} {values.shape} do not pair up")
    codes = np.array([_code(code, "swept code") for code in codes])
    if len(set(codes.tolist())) != len(codes):
        raise MeasureError("the sweep repeats a code")
    return codes, values
