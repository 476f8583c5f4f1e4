"""Noise figure from ngspice .noise output."""

import numpy as np

from measure import MeasureError
from measure.checks import finite_array, finite_number
from measure.sparams import value_at
from measure.spice_data import read_wrdata

BOLTZMANN = 1.380649e-23
T0 = 290.0


def noise_figure_db(input_density, source_resistance, temperature_celsius):
    """Noise figure in dB, with F defined at T0 = 290 K.

    input_density is ngspice's inoise_spectrum in V/sqrt(Hz), referred to the
    EMF of the source. It contains the source resistance's own noise at the
    simulation temperature, which we take out before scaling the rest to T0.
    """
    density = finite_array(input_density, "input noise density")
    if np.any(density <= 0):
        raise MeasureError("input noise density must be positive")
    resistance = finite_number(source_resistance, "source resistance", positive=True)
    kelvin = finite_number(temperature_celsius, "temperature") + 273.15
    if kelvin <= 0:
        raise MeasureError(f"temperature {temperature_celsius} C is below absolute zero")

    source_noise = 4 * BOLTZMANN * kelvin * resistance
    added = density**2 - source_noise
    # A small negative excess is rounding in ngspice, a large one a wrong Rs or temperature.
    if np.any(added < -1e-3 * source_noise):
        raise MeasureError("input noise is below the source resistance's own noise; check Rs and temperature")
    factor = 1 + np.maximum(added, 0) / (4 * BOLTZMANN * T0 * resistance)
    result = 10 * np.log10(factor)
    return float(result[0]) if result.size == 1 else result


def noise_figure_db_at(path, frequency, source_resistance, temperature_celsius, vector="inoise_spectrum"):
    """Noise figure at one frequency from a wrdata file of a .noise run."""
    scale_name, scale, vectors = read_wrdata(path)
    if scale_name.lower() != "frequency":
        raise MeasureError(f"{path} is not a frequency sweep (scale {scale_name})")
    found = {name.lower(): values for name, values in vectors.items()}
    if vector.lower() not in found:
        raise MeasureError(f"{path} holds no {vector}")
    density = found[vector.lower()]
    if np.iscomplexobj(density):
        raise MeasureError(f"{path} holds {vector} as a complex vector")
    if len(scale) == 1:
        if not np.isclose(scale[0], frequency, rtol=1e-9):
            raise MeasureError(f"{path} holds {scale[0]:g} Hz only, not {frequency:g} Hz")
        point = density[0]
    else:
        point = value_at(scale, density, frequency)
    return noise_figure_db(point, source_resistance, temperature_celsius)
