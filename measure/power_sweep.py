"""Output power of each level of a stepped 28 GHz power sweep."""

import numpy as np

from measure import MeasureError
from measure.checks import finite_number
from measure.waves import tone


def level_output_dbm(time, wave, frequency, first_start, level_length, levels, load_ohm):
    """Output power in dBm of each level, from the tone over the second half of the level.

    Level k starts at first_start + k * level_length. The first half of each level is
    left out, because the envelope's edge and the bias shift that follows it settle there.
    The wave is the voltage across a load of load_ohm.
    """
    first_start = finite_number(first_start, "first level start")
    level_length = finite_number(level_length, "level length", positive=True)
    load_ohm = finite_number(load_ohm, "load resistance", positive=True)
    if int(levels) != levels or levels < 1:
        raise MeasureError(f"the sweep needs a whole number of levels, got {levels!r}")

    powers = []
    for level in range(int(levels)):
        end = first_start + (level + 1) * level_length
        amplitude, _ = tone(time, wave, frequency, end - level_length / 2, end)
        if amplitude == 0:
            raise MeasureError(f"level {level} has no tone at {frequency:g} Hz")
        powers.append(10 * np.log10(amplitude**2 / (2 * load_ohm) / 1e-3))
    return np.array(powers)
