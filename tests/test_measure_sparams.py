from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure.sparams import (
    db,
    db_at,
    minimum_over_band,
    mixed_mode,
    read_sweep,
    ripple_db_over_band,
    rollett,
    worst_db_over_band,
)

CASES = Path(__file__).parent / "cases"
LOSS_6DB = 10 ** (-6 / 20)
LOSS_3DB = 10 ** (-3 / 20)


def attenuator_pair(p_loss, n_loss):
    """Matched attenuators from port 1 to 3 and from port 2 to 4."""
    s = np.zeros((1, 4, 4), dtype=complex)
    s[0, 2, 0] = s[0, 0, 2] = p_loss
    s[0, 3, 1] = s[0, 1, 3] = n_loss
    return s


def series_element(impedance):
    """An impedance between ports 1 and 2, with ports 3 and 4 left open."""
    s = np.zeros((1, 4, 4), dtype=complex)
    s[0, 0, 0] = s[0, 1, 1] = impedance / (impedance + 100)
    s[0, 0, 1] = s[0, 1, 0] = 100 / (impedance + 100)
    s[0, 2, 2] = s[0, 3, 3] = 1
    return s


# reading ngspice output

def test_read_attenuator_pair():
    sweep = read_sweep(CASES / "attenuator_pair.txt")
    assert sweep.ports == 4
    assert sweep.frequency == pytest.approx([1e9, 2e9, 3e9, 4e9, 5e9])
    assert sweep.s[:, 2, 0] == pytest.approx(LOSS_6DB, abs=1e-6)
    assert sweep.s[:, 3, 1] == pytest.approx(LOSS_3DB, abs=1e-6)
    assert sweep.s[:, 3, 0] == pytest.approx(0, abs=1e-9)


def test_file_mixed_mode_and_db():
    sweep = read_sweep(CASES / "attenuator_pair.txt")
    modes = mixed_mode(sweep.s)
    sdd21 = modes["dd"][:, 1, 0]
    assert db_at(sweep.frequency, sdd21, 2.5e9) == pytest.approx(20 * np.log10((LOSS_6DB + LOSS_3DB) / 2), abs=1e-4)


@pytest.mark.parametrize(
    "name",
    ["attenuator_truncated.txt", "attenuator_missing_vector.txt", "resistor_noise.txt", "no_such_file.txt"],
)
def test_bad_files_raise(name):
    with pytest.raises(MeasureError):
        read_sweep(CASES / name)


# mixed mode

def test_unequal_paths_give_mode_conversion_with_sign():
    modes = mixed_mode(attenuator_pair(LOSS_6DB, LOSS_3DB))
    assert modes["dd"][0, 1, 0] == pytest.approx((LOSS_6DB + LOSS_3DB) / 2)
    assert modes["cc"][0, 1, 0] == pytest.approx((LOSS_6DB + LOSS_3DB) / 2)
    assert modes["dc"][0, 1, 0] == pytest.approx((LOSS_6DB - LOSS_3DB) / 2)
    assert modes["cd"][0, 1, 0] == pytest.approx((LOSS_6DB - LOSS_3DB) / 2)

    swapped = mixed_mode(attenuator_pair(LOSS_3DB, LOSS_6DB))
    assert swapped["dc"][0, 1, 0] == pytest.approx((LOSS_3DB - LOSS_6DB) / 2)


def test_balanced_attenuator_has_no_mode_conversion():
    modes = mixed_mode(attenuator_pair(LOSS_6DB, LOSS_6DB))
    assert db(modes["dd"][:, 1, 0])[0] == pytest.approx(-6, abs=1e-9)
    assert np.abs(modes["dc"]).max() == pytest.approx(0, abs=1e-12)
    assert np.abs(modes["dd"][0, 0, 0]) == pytest.approx(0, abs=1e-12)


def test_differential_reference_is_100_ohm():
    assert mixed_mode(series_element(100))["dd"][0, 0, 0] == pytest.approx(0, abs=1e-12)
    assert mixed_mode(series_element(300))["dd"][0, 0, 0] == pytest.approx(0.5)
    assert mixed_mode(series_element(300))["cc"][0, 0, 0] == pytest.approx(1)


def test_common_mode_reference_is_25_ohm():
    # 50 ohm from each of ports 1 and 2 to ground is 25 ohm in common mode
    s = np.zeros((1, 4, 4), dtype=complex)
    s[0, 2, 2] = s[0, 3, 3] = 1
    assert mixed_mode(s)["cc"][0, 0, 0] == pytest.approx(0, abs=1e-12)
    s[0, 0, 0] = s[0, 1, 1] = (150 - 50) / (150 + 50)
    assert mixed_mode(s)["cc"][0, 0, 0] == pytest.approx((75 - 25) / (75 + 25))


def test_mixed_mode_needs_four_ports():
    with pytest.raises(MeasureError):
        mixed_mode(np.zeros((3, 2, 2)))


# Rollett K

def test_matched_attenuator_k():
    s2 = np.array([[0, LOSS_6DB], [LOSS_6DB, 0]])
    k, delta = rollett(s2)
    assert k[0] == pytest.approx(2.1161, abs=1e-4)
    assert delta[0] == pytest.approx(LOSS_6DB**2)


def test_potentially_unstable_k_is_negative():
    k, delta = rollett(np.array([[0.9, 0.1], [5, 0.9]]))
    assert delta[0] == pytest.approx(0.31)
    assert k[0] == pytest.approx(-0.5239)


def test_k_without_feedback_raises():
    with pytest.raises(MeasureError):
        rollett(np.array([[0.2, 0], [3, 0.2]]))


# band figures

FREQUENCY = np.array([25, 26, 27, 28, 29, 30, 31]) * 1e9
RISING_DB = np.array([-3, -7, -9, -11, -13, -15, -2.0])


def test_db_at_interpolates():
    values = 10 ** (np.array([-10, -20, -30]) / 20)
    assert db_at([1e9, 2e9, 3e9], values, 2.5e9) == pytest.approx(-25)


def test_db_at_outside_sweep_raises():
    with pytest.raises(MeasureError):
        db_at([1e9, 2e9], [0.1, 0.2], 3e9)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_over_band_in_both_orders(order):
    values = 10 ** (RISING_DB[::order] / 20)
    assert worst_db_over_band(FREQUENCY, values, 26e9, 30e9) == pytest.approx(-7)


def test_worst_over_band_interpolates_edge():
    values = 10 ** (RISING_DB / 20)
    assert worst_db_over_band(FREQUENCY, values, 26.5e9, 30e9) == pytest.approx(-8)


@pytest.mark.parametrize("order", [1, -1])
def test_minimum_over_band_in_both_orders(order):
    k = np.array([0.5, 1.4, 1.2, 3.0, 2.0, 1.8, 0.2])[::order]
    assert minimum_over_band(FREQUENCY, k, 26e9, 30e9) == pytest.approx(1.2)


def test_band_with_nan_raises():
    values = np.array([1.4, np.nan, 1.2, 3.0, 2.0, 1.8, 0.2])
    with pytest.raises(MeasureError):
        minimum_over_band(FREQUENCY, values, 26e9, 30e9)


def test_reversed_band_raises():
    with pytest.raises(MeasureError):
        minimum_over_band(FREQUENCY, np.ones(7), 30e9, 26e9)


# passband ripple
def tilt(order):
    """|S21| rising linearly in dB from 10 dB at 26 GHz to 12 dB at 30 GHz, swept up or down."""
    frequency = np.linspace(20e9, 36e9, 33)
    gain_db = 10 + 2 * (frequency - 26e9) / 4e9
    values = 10 ** (gain_db / 20) * np.exp(1j * frequency / 1e10)
    if order == "falling":
        values = values[::-1]
    return frequency, values


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_ripple_of_a_tilt_in_both_orders(order):
    frequency, values = tilt(order)
    assert ripple_db_over_band(frequency, values, 26e9, 30e9) == pytest.approx(2.0, abs=1e-9)


def test_ripple_takes_interpolated_edges():
    frequency, values = tilt("rising")
    assert ripple_db_over_band(frequency, values, 26.25e9, 29.75e9) == pytest.approx(1.75, abs=1e-9)


def test_ripple_of_a_peak_counts_both_sides():
    frequency = np.linspace(20e9, 36e9, 33)
    gain_db = 15 - np.abs(frequency - 28e9) / 1e9
    assert ripple_db_over_band(frequency, 10 ** (gain_db / 20), 26e9, 30e9) == pytest.approx(2.0, abs=1e-9)


def test_ripple_with_nan_raises():
    frequency, values = tilt("rising")
    values[14] = np.nan
    with pytest.raises(MeasureError):
        ripple_db_over_band(frequency, values, 26e9, 30e9)
