import numpy as np
import pytest

from measure import MeasureError
from measure.waves import mean_power, tone, transducer_gain_db

FREQUENCY = 28e9


def uneven_grid(stop, seed=1):
    """Time steps between 0.4 and 2 ps, like a transient with varying steps."""
    steps = np.random.default_rng(seed).uniform(0.4e-12, 2e-12, int(stop / 0.4e-12))
    time = np.concatenate([[0], np.cumsum(steps)])
    return time[time <= stop]


# tone

def test_tone_amplitude_and_phase():
    time = uneven_grid(1e-9)
    wave = 0.1 + 0.3 * np.cos(2 * np.pi * FREQUENCY * time + 0.7) + 0.05 * np.cos(6 * np.pi * FREQUENCY * time)
    amplitude, phase = tone(time, wave, FREQUENCY)
    assert amplitude == pytest.approx(0.3, rel=2e-3)
    assert phase == pytest.approx(0.7, abs=2e-3)


def test_tone_window_ignores_earlier_samples():
    time = uneven_grid(1e-9)
    wave = np.where(time < 0.4e-9, 0.8, 0.2) * np.sin(2 * np.pi * FREQUENCY * time)
    amplitude, phase = tone(time, wave, FREQUENCY, start=0.5e-9)
    assert amplitude == pytest.approx(0.2, rel=2e-3)
    assert phase == pytest.approx(-np.pi / 2, abs=2e-3)


def test_tone_needs_a_whole_period():
    time = uneven_grid(1e-9)
    with pytest.raises(MeasureError):
        tone(time, np.sin(2 * np.pi * FREQUENCY * time), FREQUENCY, start=0.98e-9)


@pytest.mark.parametrize("bad", [np.nan, np.inf])
def test_tone_rejects_non_finite(bad):
    time = uneven_grid(0.5e-9)
    wave = np.sin(2 * np.pi * FREQUENCY * time)
    wave[10] = bad
    with pytest.raises(MeasureError):
        tone(time, wave, FREQUENCY)


def test_tone_rejects_unsorted_time_and_short_wave():
    time = uneven_grid(0.5e-9)
    with pytest.raises(MeasureError):
        tone(time[::-1], np.zeros_like(time), FREQUENCY)
    with pytest.raises(MeasureError):
        tone(time, np.zeros(len(time) - 1), FREQUENCY)
    with pytest.raises(MeasureError):
        tone([], [], FREQUENCY)


# transducer gain

def test_transducer_gain():
    assert transducer_gain_db(0.02, 0.05) == pytest.approx(20 * np.log10(5))
    assert transducer_gain_db(0.05, 0.02) == pytest.approx(20 * np.log10(0.8))


@pytest.mark.parametrize("source, output", [(0.02, 0), (0, 0.05), (None, 0.05), (0.02, "x")])
def test_transducer_gain_rejects_bad_amplitudes(source, output):
    with pytest.raises(MeasureError):
        transducer_gain_db(source, output)


# supply power

def test_mean_power_over_whole_ripple_periods():
    time = uneven_grid(1e-9)
    current = 10e-3 + 2e-3 * np.sin(2 * np.pi * 5e9 * time)
    assert mean_power(time, np.full_like(time, 1.2), current) == pytest.approx(12e-3, rel=1e-4)


def test_mean_power_window():
    time = uneven_grid(1e-9)
    current = np.where(time < 0.3e-9, 20e-3, 10e-3)
    voltage = np.full_like(time, 1.2)
    assert mean_power(time, voltage, current, start=0.5e-9) == pytest.approx(12e-3, rel=1e-9)
    assert mean_power(time, voltage, current, stop=0.25e-9) == pytest.approx(24e-3, rel=1e-9)


def test_mean_power_with_ngspice_sign_raises():
    time = uneven_grid(0.5e-9)
    with pytest.raises(MeasureError):
        mean_power(time, np.full_like(time, 1.2), np.full_like(time, -10e-3))


def test_mean_power_rejects_bad_input():
    time = uneven_grid(0.5e-9)
    with pytest.raises(MeasureError):
        mean_power(time, np.full_like(time, 1.2), np.full(len(time) - 3, 10e-3))
    with pytest.raises(MeasureError):
        mean_power(time, np.full_like(time, 1.2), np.full_like(time, 10e-3), start=0.6e-9)
    with pytest.raises(MeasureError):
        mean_power(time, None, np.full_like(time, 10e-3))
