import numpy as np
import pytest

from measure import MeasureError
from measure.model_fit import (current_ratio, dac_line, read_params, slope_db_per_decade,
                               staircase_threshold, write_params)

CODES = np.arange(32)


def test_dac_line_of_a_known_dac():
    unit, base = dac_line(CODES, 25e-6 * (6 + CODES))
    assert unit == pytest.approx(25e-6, rel=1e-9)
    assert base == pytest.approx(6.0, abs=1e-9)


def test_dac_line_sees_a_missing_base_unit():
    _, base = dac_line(CODES, 25e-6 * (5 + CODES))
    assert base == pytest.approx(5.0, abs=1e-9)


def test_dac_line_in_either_order():
    currents = 20e-6 * (6.3 + CODES)
    assert dac_line(CODES[::-1], currents[::-1]) == pytest.approx(dac_line(CODES, currents))


@pytest.mark.parametrize(
    "codes, currents",
    [
        (CODES, 25e-6 * (6 - CODES)),
        ([0, 1, 1, 3], [1e-4, 2e-4, 2e-4, 3e-4]),
        ([0, 1, 2], [1e-4, 2e-4]),
        ([0, 1, 2], [1e-4, np.nan, 3e-4]),
        (None, [1e-4, 2e-4]),
        ([0, 1], "garbled"),
    ],
)
def test_dac_line_rejects_bad_sweeps(codes, currents):
    with pytest.raises(MeasureError):
        dac_line(codes, currents)


def test_current_ratio_of_a_mirror():
    reference = np.array([0.4e-3, 0.5e-3, 0.6e-3])
    assert current_ratio(reference, 8 * reference) == pytest.approx(8.0)
    assert current_ratio(8 * reference, reference) == pytest.approx(0.125)


@pytest.mark.parametrize("reference, output", [([1e-3], [-1e-3]), ([1e-3, 2e-3], [1e-3]), ([], []), (None, [1e-3])])
def test_current_ratio_rejects_bad_input(reference, output):
    with pytest.raises(MeasureError):
        current_ratio(reference, output)


def test_slope_of_a_known_gain():
    currents = np.array([3.4e-3, 4e-3, 4.6e-3])
    gains = 17.0 + 10.0 * np.log10(currents / 4e-3)
    assert slope_db_per_decade(currents, gains) == pytest.approx(10.0)
    assert slope_db_per_decade(currents, -gains) == pytest.approx(-10.0)
    assert slope_db_per_decade(currents[::-1], gains[::-1]) == pytest.approx(10.0)


@pytest.mark.parametrize("currents, gains", [([4e-3, 4e-3], [1, 2]), ([0, 4e-3], [1, 2]), ([4e-3], [1]),
                                             ([1e-3, 2e-3], [1, np.inf]), ([1e-3, 2e-3], None)])
def test_slope_rejects_bad_input(currents, gains):
    with pytest.raises(MeasureError):
        slope_db_per_decade(currents, gains)


def test_threshold_of_a_staircase():
    steps = np.arange(-3e-3, 3.01e-3, 0.2e-3)
    decisions = steps < 0.5e-3
    assert staircase_threshold(steps, decisions) == pytest.approx(0.5e-3)
    assert staircase_threshold(steps, steps < -1.1e-3) == pytest.approx(-1.1e-3)


@pytest.mark.parametrize(
    "decisions",
    [[0, 0, 0, 0], [1, 1, 1, 1], [0, 0, 1, 1], [1, 0, 1, 0], None],
)
def test_threshold_needs_one_change_from_high_to_low(decisions):
    with pytest.raises(MeasureError):
        staircase_threshold([-2e-3, -1e-3, 0, 1e-3], decisions)


def test_threshold_rejects_a_falling_staircase():
    with pytest.raises(MeasureError):
        staircase_threshold([1e-3, 0, -1e-3], [1, 0, 0])


def test_parameters_round_trip(tmp_path):
    path = tmp_path / "params.txt"
    write_params(path, {"dac_unit_current": 25.3e-6, "mirror1_ratio": 7.98}, "generated for a test")
    assert path.read_text().splitlines()[0] == "# generated for a test"
    assert read_params(path) == {"dac_unit_current": 25.3e-6, "mirror1_ratio": 7.98}


@pytest.mark.parametrize("text", ["", "# only a comment\n", "mirror1_ratio\n", "mirror1_ratio eight\n",
                                  "mirror1_ratio 8\nmirror1_ratio 8\n", "Mirror 8\n", "mirror1_ratio nan\n"])
def test_garbled_parameter_files_fail(tmp_path, text):
    path = tmp_path / "params.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_params(path)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_params(tmp_path / "none.txt")


def test_relative_covariance_of_known_samples():
    from measure.model_fit import relative_covariance
    nominal = [2.0, 10.0]
    samples = [[2.2, 9.0], [1.8, 11.0]]
    covariance = relative_covariance(nominal, samples)
    # deviations (0.1, -0.1) and (-0.1, 0.1): variances 0.02, covariance -0.02
    assert covariance == pytest.approx(np.array([[0.02, -0.02], [-0.02, 0.02]]))


def test_relative_covariance_scales_with_the_nominal():
    from measure.model_fit import relative_covariance
    small = relative_covariance([1.0], [[1.1], [0.9], [1.0]])
    large = relative_covariance([2.0], [[2.2], [1.8], [2.0]])
    assert small == pytest.approx(large)
    assert small[0, 0] == pytest.approx(0.01)


@pytest.mark.parametrize(
    "nominal, samples",
    [
        ([1.0, 2.0], [[1.0, 2.0]]),
        ([1.0, 2.0], [[1.0], [2.0]]),
        ([0.0, 2.0], [[1.0, 2.0], [1.1, 2.1]]),
        ([1.0, 2.0], [[1.0, float("nan")], [1.1, 2.1]]),
    ],
)
def test_relative_covariance_refuses_bad_input(nominal, samples):
    from measure.model_fit import relative_covariance
    with pytest.raises(MeasureError):
        relative_covariance(nominal, samples)
