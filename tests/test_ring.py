import numpy as np
import pytest

from measure.ring import ring_ratio

TIME = np.linspace(0, 3e-9, 6001)
KICK = 50e-12


def damped(rate):
    after = np.clip(TIME - KICK, 0, None)
    return 0.7 + np.where(TIME >= KICK, 0.01 * np.exp(rate * after) * np.sin(2 * np.pi * 60e9 * after), 0.0)


def test_decaying_mode_known_ratio():
    # envelope exp(-t/1ns): late window starts 2 ns after the early one's first peak
    ratio = ring_ratio(TIME, damped(-1e9), KICK, (0.0, 0.7e-9), (2.0e-9, 2.9e-9))
    assert ratio == pytest.approx(np.exp(-2.0), rel=0.08)


def test_growing_mode_exceeds_one():
    assert ring_ratio(TIME, damped(+1e9), KICK, (0.0, 0.7e-9), (2.0e-9, 2.9e-9)) > 5


def test_windows_in_both_orders():
    signal = damped(-1e9)
    forward = ring_ratio(TIME, signal, KICK, (0.0, 0.7e-9), (2.0e-9, 2.9e-9))
    backward = ring_ratio(TIME, signal, KICK, (2.0e-9, 2.9e-9), (0.0, 0.7e-9))
    assert forward < 1 < backward
    assert forward * backward == pytest.approx(1.0)


def test_level_is_taken_before_the_kick():
    # a DC shift of the whole signal must not change the ratio
    assert ring_ratio(TIME, damped(-1e9) + 0.3, KICK, (0.0, 0.7e-9), (2.0e-9, 2.9e-9)) == pytest.approx(
        ring_ratio(TIME, damped(-1e9), KICK, (0.0, 0.7e-9), (2.0e-9, 2.9e-9)))


@pytest.mark.parametrize("time, signal", [
    ([], []),
    (TIME, damped(-1e9)[:-1]),
    (TIME, np.where(TIME > 1e-9, np.nan, 0.0)),
    (TIME[::-1], damped(-1e9)),
])
def test_garbled_input_fails(time, signal):
    with pytest.raises(ValueError):
        ring_ratio(time, signal, KICK, (0.0, 0.7e-9), (2.0e-9, 2.9e-9))


def test_window_past_the_end_fails():
    with pytest.raises(ValueError):
        ring_ratio(TIME, damped(-1e9), KICK, (0.0, 0.7e-9), (2.5e-9, 3.5e-9))


def test_flat_response_fails():
    with pytest.raises(ValueError):
        ring_ratio(TIME, np.full_like(TIME, 0.7), KICK, (0.0, 0.7e-9), (2.0e-9, 2.9e-9))
