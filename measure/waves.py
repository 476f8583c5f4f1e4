"""Tone amplitude, transducer gain and supply power from transient waveforms."""

import numpy as np

from measure import MeasureError
from measure.checks import finite_array, finite_number, increasing_axis, same_length


def _window(time, values, start, stop):
    """Samples inside [start, stop] with both ends interpolated onto the grid."""
    inside = (time > start) & (time < stop)
    if not np.any(inside):
        raise MeasureError(f"no samples between {start:g} s and {stop:g} s")
    edge_values = np.interp([start, stop], time, values)
    window_time = np.concatenate([[start], time[inside], [stop]])
    window_values = np.concatenate([[edge_values[0]], values[inside], [edge_values[1]]])
    return window_time, window_values


def _trapezoid_weights(time):
    steps = np.diff(time)
    weights = np.zeros(len(time))
    weights[:-1] += steps / 2
    weights[1:] += steps / 2
    return weights


def _checked_wave(time, values, start, stop):
    time = increasing_axis(time, "time")
    values = finite_array(values, "waveform")
    same_length(time, values, "time", "waveform")
    start = time[0] if start is None else finite_number(start, "window start")
    stop = time[-1] if stop is None else finite_number(stop, "window stop")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s is not inside the waveform")
    return time, values, start, stop


def tone(time, values, frequency, start=None, stop=None, minimum_samples_per_period=8):
    """Amplitude and phase (radians) of one tone, v = A cos(2 pi f t + phase).

    We fit an offset, a cosine and a sine by least squares over the last whole
    number of periods that fits in [start, stop]. Each sample is weighted by its
    share of the time step, because ngspice's transient grid is not uniform.
    """
    time, values, start, stop = _checked_wave(time, values, start, stop)
    frequency = finite_number(frequency, "tone frequency", positive=True)
    period = 1 / frequency
    periods = int(np.floor((stop - start) / period * (1 + 1e-9)))
    if periods < 1:
        raise MeasureError(f"window of {stop - start:g} s holds no whole period of {frequency:g} Hz")
    start = stop - periods * period

    window_time, window_values = _window(time, values, start, stop)
    if len(window_time) < minimum_samples_per_period * periods:
        raise MeasureError(f"{len(window_time)} samples are too few for {periods} periods")

    phase_angle = 2 * np.pi * frequency * window_time
    basis = np.column_stack([np.ones_like(window_time), np.cos(phase_angle), np.sin(phase_angle)])
    root_weights = np.sqrt(_trapezoid_weights(window_time))
    solution, *_ = np.linalg.lstsq(basis * root_weights[:, None], window_values * root_weights, rcond=None)
    _, cosine, sine = solution
    return float(np.hypot(cosine, sine)), float(np.arctan2(-sine, cosine))


def transducer_gain_db(source_amplitude, output_amplitude):
    """Gain in dB of a stage between equal source and load resistance.

    With Rs = RL the available source power is Vs^2 / (8 Rs) and the load
    power Vout^2 / (2 RL), so the gain is 20 log10(2 Vout / Vs), where Vs is
    the source EMF amplitude and Vout the amplitude across the load.
    """
    source_amplitude = finite_number(source_amplitude, "source EMF amplitude", positive=True)
    output_amplitude = finite_number(output_amplitude, "output amplitude", positive=True)
    return float(20 * np.log10(2 * output_amplitude / source_amplitude))


def mean_power(time, voltage, current, start=None, stop=None):
    """Mean power in W of a supply over [start, stop], trapezoidal in time.

    The current is the one the supply delivers into the circuit, which is
    minus ngspice's i(vdd) for a source from vdd to ground.
    """
    time = increasing_axis(time, "time")
    voltage = finite_array(voltage, "supply voltage")
    current = finite_array(current, "supply current")
    same_length(time, voltage, "time", "supply voltage")
    same_length(time, current, "time", "supply current")
    time, power, start, stop = _checked_wave(time, voltage * current, start, stop)

    window_time, window_power = _window(time, power, start, stop)
    mean = float(np.sum(_trapezoid_weights(window_time) * window_power) / (stop - start))
    if mean <= 0:
        raise MeasureError(f"mean supply power is {mean:g} W, so the current sign is probably swapped")
    return mean
