#!/usr/bin/env python3
"""model bench: block simulations for the model's parameters, the model in Icarus, and the transistors' own calibration."""

import os
import re
import subprocess

import numpy as np

import harness
from harness import ROOT, BenchError, figure

from measure import MeasureError, calibration, model_fit

MODEL_SOURCES = [ROOT / "model" / "driver28_model.sv", ROOT / "model" / "driver28_model_tb.sv",
                 ROOT / "rtl" / "calibration_sar.sv"]

# codes either side of balance that the mirror, replica and sense fits use
NEAR_CODES = 3

# mirror reference currents of the stage runs, relative to those at the closest code
BIAS_STEPS = (0.85, 1.0, 1.15)

# X1 array over X2 array, a parameter of bias_dac
X1_RATIO = re.compile(r"(?im)^\.param\s+x1_ratio\s*=\s*(\d+(?:\.\d+)?)\s*$")

# resistor beside the reference sink in the calibration deck, read from the deck itself
IREF_SHUNT = re.compile(r"(?im)^riref\s+iref\s+0\s+(\d+(?:\.\d+)?)(meg|k)?\s*$")


def x1_ratio():
    # The extracted DAC carries no parameters, so the ratio comes from its schematic.
    found = X1_RATIO.findall((harness.ROOT / "circuits" / "bias_dac.spice").read_text())
    if len(found) != 1:
        raise BenchError("model: circuits/bias_dac.spice has no single '.param x1_ratio=N'")
    return float(found[0])


def iref_shunt_ohms():
    found = IREF_SHUNT.findall((harness.DECKS / "calibrate.sp").read_text())
    if len(found) != 1:
        raise BenchError("model: benches/decks/calibrate.sp has no single 'riref iref 0 R' line")
    value, suffix = found[0]
    return float(value) * {"meg": 1e6, "k": 1e3, "": 1.0}[suffix.lower()]

# comparator staircase, sense minus ref, one step a clock period
STAIR_VOLTS = np.round(np.arange(-3.0e-3, 3.0e-3 + 1e-9, 0.2e-3), 9)
FIRST_EDGE = 100e-9
PERIOD = 100e-9


def say(source, text):
    print(f"{source}: {text}", flush=True)


def bias_sweep(bench):
    """DAC, mirror, replica and sense figures from the DC code sweeps in both search states."""
    bench.deck("model_bias.sp", "model_bias")
    codes, search = bench.data("bias_search.txt")
    held_codes, held = bench.data("bias_held.txt")
    codes = np.round(codes)
    if not np.array_equal(codes, np.round(held_codes)) or len(codes) != 32:
        raise BenchError(f"model at {bench.corner}: the bias sweeps do not cover codes 0 to 31")

    unit, base = model_fit.dac_line(codes, search["dac_x2"])
    half = float(np.mean(held["dac_x2"] - search["dac_x2"]) / unit)
    array_ratio = model_fit.current_ratio(search["dac_x2"], search["dac_x1"])

    reference_drop = float(np.mean(held["reference_drop"]))
    closest = calibration.closest_code(codes, held["replica_drop"], reference_drop)
    near = np.abs(codes - closest) <= NEAR_CODES
    both = {name: np.concatenate([search[name][near], held[name][near]]) for name in search}

    # The unit and Rref's current are fitted as ratios to iref, since the DAC copies both from it.
    reference_current = float(np.mean(held["reference"]))
    values = {
        "dac_unit_ratio": unit / bench.iref,
        "dac_base_units": base,
        "dac_half_cell": half,
        "dac_array_ratio": array_ratio,
        "mirror1_ratio": model_fit.current_ratio(both["dac_x1"], both["stage1"]),
        "mirror2_ratio": model_fit.current_ratio(both["dac_x2"], both["stage2"]),
        "replica_ratio": model_fit.current_ratio(both["dac_x2"], both["replica"]),
        "sense_resistance": model_fit.current_ratio(both["replica"], both["replica_drop"]),
        "copy_ratio": reference_current / bench.iref,
        "reference_resistance": reference_drop / reference_current,
    }
    operating = {
        "closest": closest,
        "x1": float(held["dac_x1"][codes == closest][0]),
        "x2": float(held["dac_x2"][codes == closest][0]),
        "reference_drop": reference_drop,
        "pin": float(np.mean(held["pin"])),
    }
    say("transistors", f"bias sweep: unit current {unit * 1e6:.3f} uA, {base:.3f} base units, half cell "
        f"{half:.3f} units, closest code {closest} after calibration with iref alone")
    return values, operating


def comparator(bench, reference_drop):
    """Input offset of the StrongARM from a rising staircase of sense minus ref."""
    points = [f"0 {STAIR_VOLTS[0]:.6g}"]
    for step in range(1, len(STAIR_VOLTS)):
        change = FIRST_EDGE + step * PERIOD - 70e-9
        points += [f"{change - 0.1e-9:.6g} {STAIR_VOLTS[step - 1]:.6g}", f"{change:.6g} {STAIR_VOLTS[step]:.6g}"]
    stop = FIRST_EDGE + len(STAIR_VOLTS) * PERIOD
    bench.deck("model_comparator.sp", "model_comparator", DROP=f"{reference_drop:.6g}",
               STAIR=" ".join(points), TSTOP=f"{stop:.6g}")
    time, waves = bench.data("comparator.txt")

    edges = FIRST_EDGE + PERIOD * np.arange(len(STAIR_VOLTS))
    steps = np.interp(edges - 1e-9, time, waves["difference"])
    decisions = np.interp(edges + 40e-9, time, waves["v(replica_high)"]) > bench.vdd / 2
    try:
        offset = model_fit.staircase_threshold(steps, decisions)
    except MeasureError as failure:
        raise BenchError(f"model at {bench.corner}: comparator staircase: {failure}") from None
    say("transistors", f"comparator threshold at sense minus ref of {offset * 1e3:.3f} mV")
    return offset


def stage_points(x1, x2):
    """(x1, x2) reference currents of the stage runs: nominal, then each stage stepped alone."""
    points = [(x1, x2)]
    points += [(x1 * step, x2) for step in BIAS_STEPS if step != 1.0]
    points += [(x1, x2 * step) for step in BIAS_STEPS if step != 1.0]
    return points


def stages(bench, values, operating):
    """Each stage's and transformer's 28 GHz gain at the closest code, and the slopes against current."""
    points = stage_points(operating["x1"], operating["x2"])
    control = []
    for index, (x1, x2) in enumerate(points):
        control += [
            f"alter ix1 dc={x1:.6g}",
            f"alter ix2 dc={x2:.6g}",
            "ac lin 1 28g 28g",
            "let vb1 = v(b1p) - v(b1n)",
            "let vc1 = v(c1p) - v(c1n)",
            "let vb2 = v(b2p) - v(b2n)",
            "let vc2 = v(c2p) - v(c2n)",
            "let vout = v(rf_out_p) - v(rf_out_n)",
            f"wrdata stages_{index}.txt vb1 vc1 vb2 vc2 vout",
        ]
    bench.deck("model_stages.sp", "model_stages", X1=f"{points[0][0]:.6g}", X2=f"{points[0][1]:.6g}",
               POINTS="\n".join(control))

    gains = []
    for index in range(len(points)):
        _, nodes = bench.data(f"stages_{index}.txt")
        voltage = {name: complex(nodes[name][0]) for name in ("vb1", "vc1", "vb2", "vc2", "vout")}
        if any(abs(value) == 0 for value in voltage.values()):
            raise BenchError(f"model at {bench.corner}: a stage node carries no 28 GHz signal")
        gains.append({
            "transformer1": 20 * np.log10(abs(2 * voltage["vb1"])),
            "stage1": 20 * np.log10(abs(voltage["vc1"] / voltage["vb1"])),
            "transformer2": 20 * np.log10(abs(voltage["vb2"] / voltage["vc1"])),
            "stage2": 20 * np.log10(abs(voltage["vc2"] / voltage["vb2"])),
            "transformer3": 20 * np.log10(abs(voltage["vout"] / voltage["vc2"])),
            "s21": 20 * np.log10(abs(2 * voltage["vout"])),
        })

    # The slope is that of the whole gain against one stage's current, so it also carries what
    # the current does to the transformers on either side of the stage.
    x1s = [operating["x1"] * step for step in BIAS_STEPS]
    x2s = [operating["x2"] * step for step in BIAS_STEPS]
    s21_x1 = [gains[1]["s21"], gains[0]["s21"], gains[2]["s21"]]
    s21_x2 = [gains[3]["s21"], gains[0]["s21"], gains[4]["s21"]]
    nominal = gains[0]
    values |= {
        "transformer1_gain_db": nominal["transformer1"],
        "stage1_nominal_current": values["mirror1_ratio"] * operating["x1"],
        "stage1_gain_db": nominal["stage1"],
        "stage1_slope_db_per_decade": model_fit.slope_db_per_decade(x1s, s21_x1),
        "transformer2_gain_db": nominal["transformer2"],
        "stage2_nominal_current": values["mirror2_ratio"] * operating["x2"],
        "stage2_gain_db": nominal["stage2"],
        "stage2_slope_db_per_decade": model_fit.slope_db_per_decade(x2s, s21_x2),
        "transformer3_gain_db": nominal["transformer3"],
    }
    say("transistors", f"stage runs at code {operating['closest']}: S21 {nominal['s21']:.3f} dB, stage 1 "
        f"{nominal['stage1']:.3f} dB, stage 2 {nominal['stage2']:.3f} dB")
    return values


def run_model(bench, params, iref):
    """Compile and run the model's start-up testbench; returns (code, gain in dB)."""
    image = bench.dir / "model.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "driver28_model_tb",
                              *map(str, MODEL_SOURCES)], capture_output=True, text=True)
    if built.returncode != 0:
        raise BenchError(f"model at {bench.corner}: iverilog failed: {built.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", str(image), f"+params={params}", f"+iref={iref:.9g}"],
                            cwd=bench.dir, capture_output=True, text=True)
    (bench.dir / "model.log").write_text(result.stdout + result.stderr)
    found = dict(re.findall(r"(?m)^model (\w+) = (\S+)$", result.stdout))
    if result.returncode != 0 or "error" in result.stdout or not {"code", "gain_db", "done", "compare_enable"} <= set(found):
        raise BenchError(f"model at {bench.corner}: the model run failed (see {bench.dir / 'model.log'})")
    if found["done"] != "1" or found["compare_enable"] != "0":
        raise BenchError(f"model at {bench.corner}: the model did not finish its search")
    return int(found["code"]), float(found["gain_db"])


def transistors(bench):
    """The whole circuit's own calibration under d_cosim, then its 28 GHz S21 at that code."""
    code = harness.calibrate(bench)
    bench.deck("model_gain.sp", "model_gain", CODE=harness.code_sources(code, bench.vdd))
    _, gain = bench.data("gain.txt")
    return code, float(20 * np.log10(abs(gain["s21"][0])))


def run(bench):
    try:
        values, operating = bias_sweep(bench)
        values["comparator_offset"] = comparator(bench, operating["reference_drop"])
        values = stages(bench, values, operating)
        params = bench.dir / "model_params.txt"
        model_fit.write_params(params, values, f"generated at corner {bench.corner} by benches/model.py, the "
                               f"model bench (signoff sim signoff/driver28.toml model --corner {bench.corner}), "
                               "from transistor block simulations")
    except MeasureError as failure:
        raise BenchError(f"model at {bench.corner}: {failure}") from None

    figure("transistor_dac_zero_code_units", values["dac_base_units"])
    figure("transistor_dac_array_match", values["dac_array_ratio"] / x1_ratio())
    figure("transistor_dac_unit_current_ua", values["dac_unit_ratio"] * bench.iref * 1e6)
    figure("transistor_dac_unit_ratio", values["dac_unit_ratio"])
    figure("transistor_copy_ratio", values["copy_ratio"])
    figure("transistor_replica_ratio", values["replica_ratio"])
    figure("transistor_comparator_offset_mv", values["comparator_offset"] * 1e3)

    # The calibration deck keeps 1 Mohm from the iref pin to ground, so the pin carries that
    # current too. Without it the model sat one code lower at slow_hot.
    iref = bench.iref + operating["pin"] / iref_shunt_ohms()
    model_code, model_gain = run_model(bench, params, iref)
    say("model", f"calibrated to code {model_code}, 28 GHz gain {model_gain:.3f} dB")
    figure("model_code", model_code)
    figure("model_gain_db", model_gain)
    if os.environ.get("MODEL_BENCH_BLOCKS_ONLY"):
        say("transistors", "whole-circuit calibration left out (MODEL_BENCH_BLOCKS_ONLY)")
        return

    transistor_code, transistor_gain = transistors(bench)
    say("transistors", f"calibrated to code {transistor_code} under d_cosim, S21 at 28 GHz {transistor_gain:.3f} dB")
    figure("transistor_code", transistor_code)
    figure("transistor_gain_db", transistor_gain)
    figure("gain_error_db", abs(model_gain - transistor_gain))
    figure("bench_seconds", bench.elapsed())


if __name__ == "__main__":
    harness.main(lambda: run(harness.Run("model")))
