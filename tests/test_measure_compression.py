import numpy as np
import pytest

from measure import MeasureError
from measure.compression import output_compression_point

LOAD = 50.0


def dbm(amplitude):
    return 10 * np.log10(amplitude**2 / (2 * LOAD) / 1e-3)


def cubic_sweep(input_dbm, linear_gain=4.0, cubic=2.0):
    """Fundamental of y = a1 x - a3 x^3, which is a1 A - 0.75 a3 A^3 exactly."""
    amplitude = np.sqrt(2 * LOAD * 1e-3 * 10 ** (np.asarray(input_dbm) / 10))
    return dbm(linear_gain * amplitude - 0.75 * cubic * amplitude**3)


def tanh_fundamental(amplitude, points=4096):
    angle = 2 * np.pi * np.arange(points) / points
    return 2 * np.mean(np.tanh(amplitude * np.sin(angle)) * np.sin(angle))


def test_cubic_known_point():
    # a1 / a3 = 2 puts the input 1 dB point at A^2 = (1 - 10^-0.05) / 0.75 * 2
    input_dbm = np.arange(-40, 8, 0.1)
    amplitude = np.sqrt((1 - 10 ** (-0.05)) / 0.75 * 2)
    expected = dbm(4 * amplitude * 10 ** (-1 / 20))
    assert expected == pytest.approx(15.66, abs=0.01)
    assert output_compression_point(input_dbm, cubic_sweep(input_dbm)) == pytest.approx(expected, abs=0.01)


def test_tanh_known_point():
    # input 1 dB amplitude of tanh, found by bisection of its describing function
    low, high = 0.1, 2.0
    for _ in range(60):
        middle = (low + high) / 2
        if tanh_fundamental(middle) / middle > 10 ** (-1 / 20):
            low = middle
        else:
            high = middle
    expected = dbm(tanh_fundamental(low))
    input_dbm = np.arange(-30, 15, 0.05)
    amplitude = np.sqrt(2 * LOAD * 1e-3 * 10 ** (input_dbm / 10))
    output_dbm = dbm(np.array([tanh_fundamental(value) for value in amplitude]))
    assert low == pytest.approx(0.70, abs=0.02)
    assert output_compression_point(input_dbm, output_dbm) == pytest.approx(expected, abs=0.01)


def test_gain_offset_moves_point_by_same_amount():
    input_dbm = np.arange(-40, 8, 0.1)
    output_dbm = cubic_sweep(input_dbm)
    reference = output_compression_point(input_dbm, output_dbm)
    assert output_compression_point(input_dbm, output_dbm + 6) == pytest.approx(reference + 6, abs=1e-9)


def test_linear_sweep_raises():
    input_dbm = np.arange(-40, -10, 1.0)
    with pytest.raises(MeasureError):
        output_compression_point(input_dbm, input_dbm + 12)


def test_sweep_starting_compressed_raises():
    input_dbm = np.arange(-10, 5, 1.0)
    with pytest.raises(MeasureError):
        output_compression_point(input_dbm, cubic_sweep(input_dbm))


def test_bad_sweeps_raise():
    input_dbm = np.arange(-40, 0, 1.0)
    output_dbm = cubic_sweep(input_dbm)
    with pytest.raises(MeasureError):
        output_compression_point(input_dbm[::-1], output_dbm[::-1])
    with pytest.raises(MeasureError):
        output_compression_point(input_dbm, output_dbm[:-1])
    broken = output_dbm.copy()
    broken[5] = np.nan
    with pytest.raises(MeasureError):
        output_compression_point(input_dbm, broken)
    with pytest.raises(MeasureError):
        output_compression_point([], [])
