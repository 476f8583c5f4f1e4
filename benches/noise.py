#!/usr/bin/env python3
"""noise bench: calibrate, then .noise at 28 GHz at the calibrated code (an estimate: ngspice has no periodic noise)."""

import harness
from harness import BenchError, figure

from measure import MeasureError, noise

SOURCE_OHM = 100.0


def run(bench):
    code = harness.calibrate(bench)
    bench.deck("noise.sp", "noise", CODE=harness.code_sources(code, bench.vdd))
    # rppd makes thermal noise in this ngspice: one Rrep unit gives 2.568 nV/rtHz at 27 C
    # against 2.569 from 4kTR (benches/blocks/rppd_noise.sp), so resistor noise is in this estimate
    try:
        value = noise.noise_figure_db_at(bench.dir / "noise.txt", 28e9, SOURCE_OHM, bench.temp)
    except MeasureError as failure:
        raise BenchError(f"noise at {bench.corner}: {failure}") from None
    figure("nf_db", value)
    figure("cal_code", code)


if __name__ == "__main__":
    harness.main(lambda: run(harness.Run("noise")))
