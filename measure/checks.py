"""Input checks shared by the measurements."""

import numpy as np

from measure import MeasureError


def finite_array(values, name, minimum_length=1, dtype=float):
    if values is None:
        raise MeasureError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=dtype)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric: {error}") from None
    if array.ndim == 0:
        array = array.reshape(1)
    if array.size < minimum_length:
        raise MeasureError(f"{name} needs at least {minimum_length} values, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} contains a non-finite value")
    return array


def finite_number(value, name, positive=False):
    if value is None:
        raise MeasureError(f"{name} is missing")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number: {value!r}") from None
    if not np.isfinite(number):
        raise MeasureError(f"{name} is not finite")
    if positive and number <= 0:
        raise MeasureError(f"{name} must be positive, got {number}")
    return number


def increasing_axis(values, name, minimum_length=2):
    axis = finite_array(values, name, minimum_length)
    if axis.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional")
    if np.any(np.diff(axis) <= 0):
        raise MeasureError(f"{name} must be strictly increasing")
    return axis


def same_length(axis, values, axis_name, values_name):
    if len(values) != len(axis):
        raise MeasureError(f"{values_name} has {len(values)} points but {axis_name} has {len(axis)}")
