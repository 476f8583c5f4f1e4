#!/usr/bin/env python3
"""function bench: ramp, calibrate under d_cosim, amplify a -30 dBm 28 GHz tone, and sweep the codes."""

import math

import numpy as np

import harness
from harness import BenchError, figure

from measure import MeasureError, calibration, waves

# timing of the start-up transient (clock rises at 150 ns + k 100 ns, reset released at 225 ns)
SEARCH = (250e-9, 700e-9)
HELD = (720e-9, 760e-9)
TONE_START = 760e-9

# The tone settles within 0.5 ns, and it was more than half of the run's time points, so it
# lasts 1.5 ns and is read over its last 1 ns. In the clean-clone CI run of commit 6f532fb the
# gain over 0.5 to 1 ns and over 1 to 1.5 ns of the tone agree within 0.0004 dB at the five
# corners; an earlier run with a 3 ns tone agreed over 0.5 to 1 ns and 2 to 3 ns within 0.001 dB.
TONE_STOP = 761.5e-9
TONE_HZ = 28e9
SOURCE_OHM = 100.0
TONE_DBM = -30.0


def source_emf(dbm, ohms):
    """Peak EMF of a source that offers dbm into a matched load."""
    return math.sqrt(8.0 * ohms * 1e-3 * 10 ** (dbm / 10))


def run(bench):
    emf = source_emf(TONE_DBM, SOURCE_OHM)
    bench.deck("calibrate.sp", "calibrate", VTONE=f"{emf:.6g}", TTONE=f"{TONE_START:.6g}",
               TSTEP="2p", TSTOP=f"{TONE_STOP:.6g}", TMAX="1n")

    # calibrated code, held from done to the end
    time, logic = bench.data("logic.txt")
    code, enabled, done = harness.logic_state(logic, len(time) - 1, bench.vdd)
    held, _, done_early = harness.logic_state(logic, int(np.searchsorted(time, HELD[0])), bench.vdd)
    if not done or enabled:
        raise BenchError(f"calibration did not finish: done={done} compare_enable={enabled}")
    if not done_early or held != code:
        raise BenchError(f"code not held after done: {held} at {HELD[0]:.3g} s, {code} at the end")

    try:
        # gain over the last nanosecond of the tone
        time, out = bench.data("output.txt")
        amplitude, _ = waves.tone(time, out["output"], TONE_HZ, TONE_STOP - 1e-9, TONE_STOP)
        gain = waves.transducer_gain_db(emf, amplitude)

        # supply power during the search and after it
        time, supply = bench.data("supply.txt")
        volts, amps = supply["v(vsup)"], -supply["i(vsup)"]
        search_mw = 1e3 * waves.mean_power(time, volts, amps, *SEARCH)
        held_mw = 1e3 * waves.mean_power(time, volts, amps, *HELD)

        # code sweep in the state after the search: replica drop against the reference drop
        bench.deck("code_sweep.sp", "code_sweep")
        codes, sweep = bench.data("sweep.txt")
        reference = sweep["reference_drop"]
        if np.ptp(reference) > 1e-3 * np.mean(reference):
            raise BenchError("the reference drop moved with the code")
        best = calibration.closest_code(np.round(codes), sweep["replica_drop"], float(np.mean(reference)))
        error = calibration.calibration_error_lsb(code, best)
        margin = calibration.code_margin(best)
        step = calibration.code_step_percent(np.round(codes), sweep["replica_drop"], float(np.mean(reference)), best)
    except MeasureError as failure:
        raise BenchError(f"function at {bench.corner}: {failure}") from None

    figure("gain_db", gain)
    figure("cal_code", code)
    figure("best_code", best)
    figure("cal_error_lsb", error)
    figure("code_margin", margin)
    figure("code_step_pct", step)
    figure("power_search_mw", search_mw)
    figure("power_held_mw", held_mw)
    figure("power_mw", max(search_mw, held_mw))
    figure("calibrate_seconds", bench.seconds["calibrate"])
    figure("bench_seconds", bench.elapsed())


if __name__ == "__main__":
    harness.main(lambda: run(harness.Run("function")))
