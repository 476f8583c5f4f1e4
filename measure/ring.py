"""Growth of a ringing response after a kick: late-window peak over early-window peak."""

import numpy as np


def ring_ratio(time, signal, kick_time, early, late):
    """Peak deviation from the pre-kick level in the late window over that in the early window.

    early and late are (start, stop) in seconds after kick_time. A decaying response gives
    less than 1 and a growing oscillation more than 1.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 3:
        raise ValueError("ring_ratio: time and signal must be equal 1-D arrays of 3 or more samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise ValueError("ring_ratio: samples must be finite")
    if np.any(np.diff(time) <= 0):
        raise ValueError("ring_ratio: time must increase")
    before = time < kick_time
    if not before.any():
        raise ValueError("ring_ratio: no sample before the kick")
    level = signal[before][-1]

    def peak(window):
        start, stop = kick_time + window[0], kick_time + window[1]
        inside = (time >= start) & (time <= stop)
        if inside.sum() < 2 or stop > time[-1]:
            raise ValueError(f"ring_ratio: window {window} is not covered by the samples")
        return np.max(np.abs(signal[inside] - level))

    first = peak(early)
    if first <= 0:
        raise ValueError("ring_ratio: the kick moved nothing in the early window")
    return peak(late) / first
