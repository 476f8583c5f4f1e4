#!/usr/bin/env python3
"""compression bench: calibrate, then a 28 GHz input power sweep in transient at the calibrated code."""

import math

import harness
from harness import BenchError, figure

from measure import MeasureError, compression, waves

POWERS_DBM = [-30 + 2 * step for step in range(18)]
SOURCE_OHM = 100.0
LOAD_OHM = 100.0
WINDOW = (1.0e-9, 1.5e-9)


def run(bench):
    code = harness.calibrate(bench)
    # the balanced source gives 2 x the p-side amplitude across the input
    emfs = [math.sqrt(8.0 * SOURCE_OHM * 1e-3 * 10 ** (dbm / 10)) for dbm in POWERS_DBM]
    amplitudes = " ".join(f"{emf / 2:.6g}" for emf in emfs)
    bench.deck("compression.sp", "compression", CODE=harness.code_sources(code, bench.vdd), AMPLITUDES=amplitudes)

    out_dbm = []
    try:
        for step in range(len(POWERS_DBM)):
            time, wave = bench.data(f"power_{step}.txt")
            amplitude, _ = waves.tone(time, wave["output"], 28e9, *WINDOW)
            out_dbm.append(10 * math.log10(amplitude ** 2 / (2 * LOAD_OHM) / 1e-3))
        point = compression.output_compression_point(POWERS_DBM, out_dbm)
    except MeasureError as failure:
        raise BenchError(f"compression at {bench.corner}: {failure}") from None

    figure("op1db_dbm", point)
    figure("small_signal_gain_db", out_dbm[0] - POWERS_DBM[0])
    figure("cal_code", code)


if __name__ == "__main__":
    harness.main(lambda: run(harness.Run("compression")))
