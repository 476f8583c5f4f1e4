#!/usr/bin/env python3
"""rf bench: calibrate, then S-parameters, mixed-mode K and a common-mode kick at the calibrated code."""

import harness
from harness import BenchError, figure

from measure import MeasureError, ring, sparams

KICK_TIME = 50e-12  # the pulse leaves zero at 50 ps
EARLY = (0.0, 0.75e-9)
LATE = (2.15e-9, 2.9e-9)


def run(bench):
    code = harness.calibrate(bench)
    sources = harness.code_sources(code, bench.vdd)

    # neutralization scaling at the operating point
    caps = harness.neutralization_caps(bench, sources)
    extra = {f"DCN{stage}": f"{(bench.neut - 1.0) * caps[stage]:.6g}" for stage in (1, 2)}

    bench.deck("sparams.sp", "sparams", CODE=sources, **extra)
    bench.deck("kick.sp", "kick", CODE=sources, **extra)
    try:
        sweep = sparams.read_sweep(bench.dir / "sparams.txt")
        frequency, mixed = sweep.frequency, sparams.mixed_mode(sweep.s)
        differential, common = mixed["dd"], mixed["cc"]
        k_differential, _ = sparams.rollett(differential)
        k_common, _ = sparams.rollett(common)
        figures = {
            "s21_db": sparams.db_at(frequency, differential[:, 1, 0], 28e9),
            "s11_db": sparams.worst_db_over_band(frequency, differential[:, 0, 0], 26e9, 30e9),
            "s12_db": sparams.db_at(frequency, differential[:, 0, 1], 28e9),
            "s22_db": sparams.db_at(frequency, differential[:, 1, 1], 28e9),
            "s22_band_db": sparams.worst_db_over_band(frequency, differential[:, 1, 1], 26e9, 30e9),
            "s21_ripple_db": sparams.ripple_db_over_band(frequency, differential[:, 1, 0], 26e9, 30e9),
            "k_min": sparams.minimum_over_band(frequency, k_differential, 1e9, 60e9),
            "k_cm_min": sparams.minimum_over_band(frequency, k_common, 1e9, 100e9),
        }
        time, kick = bench.data("kick.txt")
        figures["cm_ring_ratio"] = max(ring.ring_ratio(time, kick[node], KICK_TIME, EARLY, LATE)
                                       for node in ("base1", "collector1", "base2", "collector2"))
    except (MeasureError, ValueError) as failure:
        raise BenchError(f"rf at {bench.corner}: {failure}") from None

    for name, value in figures.items():
        figure(name, value)
    figure("cal_code", code)
    figure("neut_cap1_ff", caps[1] * 1e15)
    figure("neut_cap2_ff", caps[2] * 1e15)


if __name__ == "__main__":
    harness.main(lambda: run(harness.Run("rf")))
