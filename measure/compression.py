"""Output 1 dB compression point from a power sweep."""

import numpy as np

from measure import MeasureError
from measure.checks import finite_array, increasing_axis, same_length


def output_compression_point(input_dbm, output_dbm, small_signal_points=3, flatness_db=0.1):
    """Output power in dBm where the gain has fallen 1 dB below its small-signal value.

    The small-signal gain is the mean gain of the lowest small_signal_points
    input powers, which must agree within flatness_db. The 1 dB point is
    interpolated linearly in input power between the two sweep points around
    the first crossing.
    """
    input_dbm = increasing_axis(input_dbm, "input power", minimum_length=small_signal_points + 1)
    output_dbm = finite_array(output_dbm, "output power")
    same_length(input_dbm, output_dbm, "input power", "output power")

    gain = output_dbm - input_dbm
    lowest = gain[:small_signal_points]
    if np.ptp(lowest) > flatness_db:
        raise MeasureError(f"gain at the lowest powers spreads by {np.ptp(lowest):.3f} dB, so the sweep must start lower")
    small_signal_gain = float(np.mean(lowest))

    compression = small_signal_gain - gain
    beyond = np.nonzero(compression >= 1)[0]
    if len(beyond) == 0:
        raise MeasureError(f"the sweep never compresses by 1 dB (at most {np.max(compression):.3f} dB)")
    index = beyond[0]
    if index < small_signal_points:
        raise MeasureError("the sweep is compressed among its small-signal points")

    fraction = (1 - compression[index - 1]) / (compression[index] - compression[index - 1])
    input_point = input_dbm[index - 1] + fraction * (input_dbm[index] - input_dbm[index - 1])
    return float(input_point + small_signal_gain - 1)
