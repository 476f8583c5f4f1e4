import numpy as np
import pytest

from measure import MeasureError
from measure.calibration import calibration_error_lsb, closest_code, code_margin

CODES = np.arange(32)
UNIT = 18e-6


def test_closest_code_of_a_dac_sweep():
    # codes 11 and 12 give 495 and 513 uA, so the boundary is at 504 uA
    currents = UNIT * (16.5 + CODES)
    assert closest_code(CODES, currents, 500e-6) == 11
    assert closest_code(CODES, currents, 503.9e-6) == 11
    assert closest_code(CODES, currents, 504.1e-6) == 12
    assert closest_code(CODES, currents, 1e-3) == 31
    assert closest_code(CODES, currents, 100e-6) == 0


@pytest.mark.parametrize("order", [1, -1])
def test_closest_code_in_both_orders(order):
    codes = np.array([4, 5, 6, 7])[::order]
    currents = np.array([100e-6, 110e-6, 120e-6, 130e-6])[::order]
    assert closest_code(codes, currents, 117e-6) == 6
    assert closest_code(codes, currents, 113e-6) == 5


def test_tie_takes_the_lower_code():
    assert closest_code([3, 2], [120e-6, 100e-6], 110e-6) == 2


def test_calibration_error_is_symmetric():
    assert calibration_error_lsb(12, 11) == 1
    assert calibration_error_lsb(11, 12) == 1
    assert calibration_error_lsb(9, 12) == 3
    assert calibration_error_lsb(20, 20) == 0


@pytest.mark.parametrize("code, margin", [(2, 2), (29, 2), (0, 0), (31, 0), (12, 12), (20, 11)])
def test_code_margin(code, margin):
    assert code_margin(code) == margin


@pytest.mark.parametrize(
    "codes, currents, target",
    [
        ([1, 2, 3], [1e-4, 2e-4], 1.5e-4),
        ([1, 1, 3], [1e-4, 2e-4, 3e-4], 1.5e-4),
        ([1, 2, 32], [1e-4, 2e-4, 3e-4], 1.5e-4),
        ([1, 2.5, 3], [1e-4, 2e-4, 3e-4], 1.5e-4),
        ([1, 2, 3], [1e-4, np.nan, 3e-4], 1.5e-4),
        ([1, 2, 3], [1e-4, -2e-4, 3e-4], 1.5e-4),
        ([1, 2, 3], [1e-4, 2e-4, 3e-4], 0),
        ([1, 2, 3], [1e-4, 2e-4, 3e-4], None),
        ([], [], 1.5e-4),
        (None, [1e-4], 1.5e-4),
    ],
)
def test_closest_code_rejects_bad_sweeps(codes, currents, target):
    with pytest.raises(MeasureError):
        closest_code(codes, currents, target)


@pytest.mark.parametrize("code", [-1, 32, 3.5, np.nan, None, "twelve", True])
def test_codes_must_be_whole_and_in_range(code):
    with pytest.raises(MeasureError):
        code_margin(code)
    with pytest.raises(MeasureError):
        calibration_error_lsb(code, 12)
