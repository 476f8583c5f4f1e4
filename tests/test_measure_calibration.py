import numpy as np
import pytest

from measure import MeasureError
from measure.calibration import calibration_error_lsb, closest_code, code_margin, code_step_percent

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


def test_code_step_of_a_dac_sweep():
    # 40 units at code 12, so a code is 2.5 % of the drop there
    drops = 0.2 * (28.5 + CODES) / 40.5
    assert code_step_percent(CODES, drops, 0.2, 12) == pytest.approx(100 / 40.5, rel=1e-9)
    assert code_step_percent(CODES, drops, 0.1, 12) == pytest.approx(200 / 40.5, rel=1e-9)


def test_code_step_at_the_top_code_looks_down():
    drops = 0.01 * CODES + 0.1
    assert code_step_percent(CODES, drops, 0.4, 31) == pytest.approx(2.5)


@pytest.mark.parametrize("closest", [8, 31])
def test_code_step_fails_on_a_falling_drop(closest):
    drops = 0.4 - 0.01 * CODES
    with pytest.raises(MeasureError):
        code_step_percent(CODES, drops, 0.2, closest)


@pytest.mark.parametrize("order", [1, -1])
def test_code_step_in_both_orders(order):
    codes = np.array([7, 8, 9, 10])[::order]
    drops = np.array([0.180, 0.184, 0.190, 0.194])[::order]
    assert code_step_percent(codes, drops, 0.2, 8) == pytest.approx(3.0)
    assert code_step_percent(codes, drops, 0.2, 7) == pytest.approx(2.0)


@pytest.mark.parametrize(
    "codes, drops, reference, closest",
    [
        ([7, 8], [0.18, 0.184], 0.2, 8),
        ([7, 9], [0.18, 0.19], 0.2, 7),
        ([7, 8, 9], [0.18, 0.184], 0.2, 7),
        ([7, 8, 9], [0.18, np.nan, 0.19], 0.2, 7),
        ([7, 8, 9], [0.18, 0.184, 0.19], 0, 7),
        ([7, 8, 9], [0.18, 0.184, 0.19], -0.2, 7),
        ([7, 8, 9], [0.18, 0.184, 0.19], None, 7),
        ([7, 8, 9], [0.18, 0.184, 0.19], 0.2, None),
        ([7, 7, 9], [0.18, 0.184, 0.19], 0.2, 7),
        (None, [0.18, 0.184], 0.2, 7),
    ],
)
def test_code_step_rejects_bad_input(codes, drops, reference, closest):
    with pytest.raises(MeasureError):
        code_step_percent(codes, drops, reference, closest)
