#!/usr/bin/env python3
"""compression bench: calibrate, then a stepped 28 GHz input power sweep in one transient at the calibrated code."""

import math

import harness
from harness import BenchError, figure

from measure import MeasureError, compression, waves

POWERS_DBM = [-40 + 2 * step for step in range(23)]
SOURCE_OHM = 100.0
LOAD_OHM = 100.0
# The DAC bias follows iref through the diode and its filter, about 30 ns of time constant, so
# the tone waits 240 ns after the ramp; at 60 ns the gain still rose by 0.9 dB over the first levels.
TONE_START = 250e-9
LEVEL = 1e-9
EDGE = 20e-12


def run(bench):
    code = harness.calibrate(bench)

    # envelope of the source EMF, one level a nanosecond after the bias has settled
    points = ["0 0", f"{TONE_START:.6g} 0"]
    for step, dbm in enumerate(POWERS_DBM):
        emf = math.sqrt(8.0 * SOURCE_OHM * 1e-3 * 10 ** (dbm / 10))
        start = TONE_START + step * LEVEL
        points += [f"{start + EDGE:.6g} {emf:.6g}", f"{start + LEVEL:.6g} {emf:.6g}"]
    stop = TONE_START + len(POWERS_DBM) * LEVEL
    # The tone's steps are set by the trapezoidal truncation error, so the step limit only has to
    # pass the settling: at tt a 1 ns limit gave every level within 0.02 dB of a 2 ps one.
    bench.deck("compression.sp", "compression", CODE=harness.code_sources(code, bench.vdd),
               ENVELOPE=" ".join(points), TSTOP=f"{stop:.6g}", TMAX="1n")

    # output power over the second half of each level
    out_dbm = []
    try:
        time, wave = bench.data("output.txt")
        for step in range(len(POWERS_DBM)):
            end = TONE_START + (step + 1) * LEVEL
            amplitude, _ = waves.tone(time, wave["output"], 28e9, end - LEVEL / 2, end)
            out_dbm.append(10 * math.log10(amplitude ** 2 / (2 * LOAD_OHM) / 1e-3))
        point = compression.output_compression_point(POWERS_DBM, out_dbm)
    except MeasureError as failure:
        raise BenchError(f"compression at {bench.corner}: {failure}") from None

    figure("op1db_dbm", point)
    figure("small_signal_gain_db", out_dbm[0] - POWERS_DBM[0])
    figure("cal_code", code)


if __name__ == "__main__":
    harness.main(lambda: run(harness.Run("compression")))
