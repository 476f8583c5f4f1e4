from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure.noise import BOLTZMANN, T0, noise_figure_db, noise_figure_db_at

CASES = Path(__file__).parent / "cases"


def density(resistance, kelvin):
    return np.sqrt(4 * BOLTZMANN * kelvin * resistance)


def test_series_resistor_from_ngspice_at_27c():
    # 50 ohm in series with a 50 ohm source at 300.15 K adds 300.15 / 290 to F
    nf = noise_figure_db_at(CASES / "resistor_noise.txt", 28e9, 50, 27)
    assert nf == pytest.approx(3.0865, abs=2e-3)


def test_series_resistor_at_t0_is_3db():
    assert noise_figure_db(density(100, T0), 50, T0 - 273.15) == pytest.approx(3.0103, abs=1e-4)


def test_noiseless_stage_is_0db():
    assert noise_figure_db(density(100, 358.15), 100, 85) == pytest.approx(0, abs=1e-9)


def test_added_noise_scales_to_t0():
    added = 3 * 4 * BOLTZMANN * T0 * 100
    assert noise_figure_db(np.sqrt(density(100, 253.15) ** 2 + added), 100, -20) == pytest.approx(6.0206, abs=1e-4)


def test_density_below_source_noise_raises():
    # 50 ohm of noise cannot come from a 200 ohm source
    with pytest.raises(MeasureError):
        noise_figure_db(density(50, 300.15), 200, 27)


@pytest.mark.parametrize(
    "value, resistance, temperature",
    [(np.nan, 50, 27), (0, 50, 27), (-1e-9, 50, 27), (1e-9, 0, 27), (1e-9, 50, None), (1e-9, 50, -300), ([], 50, 27)],
)
def test_bad_numbers_raise(value, resistance, temperature):
    with pytest.raises(MeasureError):
        noise_figure_db(value, resistance, temperature)


@pytest.mark.parametrize(
    "name, frequency, vector",
    [
        ("resistor_noise_garbled.txt", 28e9, "inoise_spectrum"),
        ("no_such_file.txt", 28e9, "inoise_spectrum"),
        ("resistor_noise.txt", 40e9, "inoise_spectrum"),
        ("resistor_noise.txt", 28e9, "onoise_spectrum"),
        ("attenuator_pair.txt", 2e9, "inoise_spectrum"),
    ],
)
def test_bad_files_raise(name, frequency, vector):
    with pytest.raises(MeasureError):
        noise_figure_db_at(CASES / name, frequency, 50, 27, vector=vector)
