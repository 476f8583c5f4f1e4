import numpy as np
import pytest

from measure import MeasureError
from measure.power_sweep import level_output_dbm

FREQUENCY = 28e9
START = 2e-9
LEVEL = 1e-9
LOAD = 100.0


def stepped_tone(amplitudes, settling=None):
    """A 28 GHz tone whose amplitude steps 20 ps after each level starts, as the bench's envelope does.

    settling, where given, sets the first 0.45 ns of each level to another amplitude.
    """
    time = np.arange(0, START + len(amplitudes) * LEVEL + 0.1e-9, 0.5e-12)
    level = np.clip(np.floor((time - START - 20e-12) / LEVEL), -1, len(amplitudes) - 1).astype(int)
    envelope = np.where(level >= 0, np.asarray(amplitudes)[level], 0.0)
    if settling is not None:
        settling_time = (level >= 0) & (time - START - level * LEVEL < 0.45e-9)
        envelope = np.where(settling_time, np.asarray(settling)[level], envelope)
    return time, envelope * np.cos(2 * np.pi * FREQUENCY * time + 0.3)


def test_known_powers():
    # 0.2 V across 100 ohm is 0.2 mW, so -6.99 dBm; each step doubles the amplitude (+6.02 dB)
    time, wave = stepped_tone([0.2, 0.4, 0.8])
    powers = level_output_dbm(time, wave, FREQUENCY, START, LEVEL, 3, LOAD)
    assert powers == pytest.approx([-6.9897, -0.9691, 5.0515], abs=2e-3)


def test_first_half_of_each_level_is_left_out():
    time, wave = stepped_tone([0.2, 0.4], settling=[0.9, 0.05])
    powers = level_output_dbm(time, wave, FREQUENCY, START, LEVEL, 2, LOAD)
    assert powers == pytest.approx([-6.9897, -0.9691], abs=2e-3)


@pytest.mark.parametrize("amplitudes", [[0.1, 0.3], [0.3, 0.1]])
def test_levels_keep_their_order(amplitudes):
    time, wave = stepped_tone(amplitudes)
    powers = level_output_dbm(time, wave, FREQUENCY, START, LEVEL, 2, LOAD)
    expected = [10 * np.log10(amplitude**2 / (2 * LOAD) / 1e-3) for amplitude in amplitudes]
    assert powers == pytest.approx(expected, abs=2e-3)


def test_load_sets_power():
    time, wave = stepped_tone([0.2])
    assert level_output_dbm(time, wave, FREQUENCY, START, LEVEL, 1, 50.0)[0] == pytest.approx(-3.9794, abs=2e-3)


def test_sweep_longer_than_wave_raises():
    time, wave = stepped_tone([0.2, 0.4])
    with pytest.raises(MeasureError):
        level_output_dbm(time, wave, FREQUENCY, START, LEVEL, 3, LOAD)


def test_silent_level_raises():
    time, wave = stepped_tone([0.2, 0.0])
    with pytest.raises(MeasureError):
        level_output_dbm(time, wave, FREQUENCY, START, LEVEL, 2, LOAD)


@pytest.mark.parametrize("levels, load", [(0, LOAD), (1.5, LOAD), (2, 0), (2, None)])
def test_bad_settings_raise(levels, load):
    time, wave = stepped_tone([0.2, 0.4])
    with pytest.raises(MeasureError):
        level_output_dbm(time, wave, FREQUENCY, START, LEVEL, levels, load)


def test_garbled_wave_raises():
    time, wave = stepped_tone([0.2, 0.4])
    wave[100] = np.nan
    with pytest.raises(MeasureError):
        level_output_dbm(time, wave, FREQUENCY, START, LEVEL, 2, LOAD)
    with pytest.raises(MeasureError):
        level_output_dbm(time, wave[:-5], FREQUENCY, START, LEVEL, 2, LOAD)
    with pytest.raises(MeasureError):
        level_output_dbm([], [], FREQUENCY, START, LEVEL, 2, LOAD)
