#!/usr/bin/env python3
"""Records that use the model: calibration against temperature and supply, under mismatch, and start-up cases."""

import argparse
import csv
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure.model_fit import read_params, relative_covariance, write_params  # noqa: E402

BUILD = ROOT / "build" / "model"
CONFIG = "signoff/driver28.toml"
SOURCES = [ROOT / "model" / "driver28_model.sv", ROOT / "model" / "driver28_model_tb.sv",
           ROOT / "rtl" / "calibration_sar.sv"]

# corners of the specification that the records use
CORNERS = {"tt": (1.20, 27), "slow_hot": (1.14, 85), "fast_cold": (1.26, -20)}

# temperature record
SUPPLIES = (1.14, 1.20, 1.26)
BLOCK_TEMPERATURES = (-20, 27, 85)
TEMPERATURES = tuple(range(-20, 86, 5))
CHECK_POINT = (1.20, 50)

# Mismatch record. The mirror and replica ratios are drawn with the covariance that the model
# bench's block runs give over the 8 fixed seeds at each corner, so the shared X2 reference
# moves mirror 2 and the replica together. The comparator sigma is the sample sigma over seeds
# 1 to 32 at tt (make comparator-offset), finer than the 0.2 mV steps of the bench's staircase.
COMPARATOR_OFFSET_SIGMA = 1.253e-3
RATIOS = ("mirror1_ratio", "mirror2_ratio", "replica_ratio")
SEEDS = 8
DRAWS = 500
SEED = 28


class RecordError(RuntimeError):
    pass


def ptat(temp):
    """The bench's reference sink, 100 uA at 27 C, proportional to absolute temperature."""
    return 100e-6 * (temp + 273.15) / 300.15


def model_bench(name, corner, settings, blocks_only=True, samples=0, jobs=1):
    """One run of the model bench through signoff; returns its run folder."""
    out = BUILD / "blocks" / name
    command = ["signoff", "sim", CONFIG, "model", "--corner", corner, "--out", str(out),
               "--samples", str(samples), "-j", str(jobs)]
    for key, value in settings.items():
        command += ["--at", f"{key}={value:g}"]
    environment = os.environ | ({"MODEL_BENCH_BLOCKS_ONLY": "1"} if blocks_only else {})
    return out, subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)


def block_runs(runs, jobs):
    """Run the model bench's block simulations through signoff; returns {name: parameters}.

    runs holds (name, corner, {setting: value}). Each run is one ngspice process at a time.
    """
    def one(run):
        name, corner, settings = run
        out, done = model_bench(name, corner, settings)
        # signoff exits non-zero here because model_agreement is left unmeasured, so the run is
        # judged by its own log and parameter file
        found = sorted(out.glob("spec/model/*/model_params.txt"))
        logs = [log.read_text() for log in out.glob("spec/model/*/command.log")]
        if len(found) != 1 or len(logs) != 1 or "bench failed" in logs[0] or "model_gain_db = " not in logs[0]:
            tail = (done.stdout + done.stderr).strip().splitlines()[-3:]
            raise RecordError(f"transistors: block runs {name} failed: {' / '.join(tail)}")
        print(f"transistors: block runs {name} done ({found[0].relative_to(ROOT)})", flush=True)
        return name, read_params(found[0])

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return dict(pool.map(one, runs))


class Model:
    """The model's start-up testbench, compiled once into a folder."""

    def __init__(self, folder):
        self.folder = folder
        folder.mkdir(parents=True, exist_ok=True)
        self.image = folder / "model.vvp"
        subprocess.run(["iverilog", "-g2012", "-o", str(self.image), "-s", "driver28_model_tb",
                        *map(str, SOURCES)], check=True)
        self.count = 0

    def run(self, params, iref, *plusargs, stop_ns=1000):
        self.count += 1
        path = self.folder / f"params_{self.count}.txt"
        write_params(path, params, "written by benches/model_records.py for one model run")
        result = subprocess.run(["vvp", "-n", str(self.image), f"+params={path}", f"+iref={iref:.9g}",
                                 f"+stop={stop_ns}", *plusargs], capture_output=True, text=True)
        found = dict(re.findall(r"(?m)^model (\w+) = (\S+)$", result.stdout))
        if result.returncode != 0 or "gain_db" not in found:
            raise RecordError(f"model: run with {path} failed")
        path.unlink()
        return {"code": int(found["code"]), "done": int(found["done"]),
                "compare_enable": int(found["compare_enable"]), "gain_db": float(found["gain_db"]),
                "log": result.stdout}


def drops(params, code, iref, half_on=True):
    """(replica drop, reference drop) of the model's equations at one code."""
    units = params["dac_base_units"] + code + (params["dac_half_cell"] if half_on else 0.0)
    replica = params["dac_unit_ratio"] * iref * units * params["replica_ratio"] * params["sense_resistance"]
    return replica, params["copy_ratio"] * iref * params["reference_resistance"]


def closest_code(params, iref):
    """Code whose replica drop after calibration is closest to the reference drop."""
    return min(range(32), key=lambda code: abs(np.subtract(*drops(params, code, iref))))


def temperature(jobs):
    runs = [(f"vdd_{vdd:.2f}_temp_{temp}", "tt", {"vdd": vdd, "temp": temp, "iref": ptat(temp)})
            for vdd in SUPPLIES for temp in BLOCK_TEMPERATURES]
    blocks = block_runs(runs, jobs)
    model = Model(BUILD / "temperature")

    rows = []
    for vdd in SUPPLIES:
        measured = [blocks[f"vdd_{vdd:.2f}_temp_{temp}"] for temp in BLOCK_TEMPERATURES]
        for temp in TEMPERATURES:
            # each parameter on the parabola through its three block temperatures
            params = {name: float(np.polyval(np.polyfit(BLOCK_TEMPERATURES, [values[name] for values in measured], 2), temp))
                      for name in measured[0]}
            result = model.run(params, ptat(temp))
            if not result["done"]:
                raise RecordError(f"model: no calibration at {vdd} V, {temp} C")
            rows.append((vdd, temp, result["code"], result["gain_db"]))

    path = BUILD / "temperature.csv"
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["vdd_v", "temp_c", "code", "gain_db"])
        for vdd, temp, code, gain in rows:
            writer.writerow([f"{vdd:.2f}", temp, code, f"{gain:.3f}"])
    # one point between the block temperatures on transistors, with their own calibration
    vdd, temp = CHECK_POINT
    out, _ = model_bench("check", "tt", {"vdd": vdd, "temp": temp, "iref": ptat(temp)}, blocks_only=False)
    logs = list(out.glob("spec/model/*/command.log"))
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", logs[0].read_text())) if len(logs) == 1 else {}
    if "transistor_gain_db" not in figures:
        raise RecordError(f"transistors: the check run at {vdd} V, {temp} C failed (see {out})")
    interpolated = next(row for row in rows if row[:2] == (vdd, temp))
    check = (f"check at {vdd:.2f} V, {temp} C: interpolated model code {interpolated[2]}, gain {interpolated[3]:.3f} dB; "
             f"model on block runs at that point code {figures['model_code']}, gain {float(figures['model_gain_db']):.3f} dB; "
             f"transistors code {figures['transistor_code']}, gain {float(figures['transistor_gain_db']):.3f} dB")
    (BUILD / "temperature_check.txt").write_text(check + "\n")
    print(f"model and transistors: {check}")

    for vdd in SUPPLIES:
        gains = [row[3] for row in rows if row[0] == vdd]
        codes = [row[2] for row in rows if row[0] == vdd]
        print(f"model: {vdd:.2f} V, -20 to 85 C: codes {min(codes)} to {max(codes)}, gain {min(gains):.2f} to "
              f"{max(gains):.2f} dB")
    print(f"model: {len(rows)} rows in {path.relative_to(ROOT)}")


def seeded_ratios(corner, jobs):
    """Mirror and replica ratios of the model bench's block runs over the fixed seeds at one corner."""
    out, done = model_bench(f"{corner}_seeds", corner, {}, samples=SEEDS, jobs=jobs)
    found = sorted(out.glob(f"spec/model/{corner}_sample_*/model_params.txt"))
    if len(found) != SEEDS:
        tail = (done.stdout + done.stderr).strip().splitlines()[-3:]
        raise RecordError(f"transistors: {len(found)} of {SEEDS} seeded block runs at {corner} gave parameters: "
                          f"{' / '.join(tail)}")
    samples = np.array([[read_params(path)[name] for name in RATIOS] for path in found])
    print(f"transistors: {SEEDS} seeded block runs at {corner} done", flush=True)
    return samples


def mismatch(jobs):
    blocks = block_runs([(corner, corner, {}) for corner in CORNERS], jobs)
    seeded = {corner: seeded_ratios(corner, jobs) for corner in CORNERS}
    model = Model(BUILD / "mismatch")
    generator = np.random.default_rng(SEED)

    rows = []
    for corner, (_, temp) in CORNERS.items():
        nominal = blocks[corner]
        try:
            covariance = relative_covariance([nominal[name] for name in RATIOS], seeded[corner])
        except MeasureError as failure:
            raise RecordError(f"transistors: seeded ratios at {corner}: {failure}") from None
        sigmas = ", ".join(f"{name} {100 * np.sqrt(covariance[i, i]):.2f}%" for i, name in enumerate(RATIOS))
        print(f"transistors: {corner}, sigma over {SEEDS} seeds: {sigmas}")
        iref = ptat(temp)
        for draw in range(1, DRAWS + 1):
            deviation = generator.multivariate_normal(np.zeros(len(RATIOS)), covariance)
            offset = generator.normal(0.0, COMPARATOR_OFFSET_SIGMA)
            params = dict(nominal)
            for index, name in enumerate(RATIOS):
                params[name] *= 1 + deviation[index]
            params["comparator_offset"] += offset
            result = model.run(params, iref)
            closest = closest_code(params, iref)
            rows.append((corner, draw, params["mirror1_ratio"], params["mirror2_ratio"], params["replica_ratio"],
                         params["comparator_offset"], result["code"], closest, abs(result["code"] - closest),
                         result["gain_db"]))

    path = BUILD / "mismatch.csv"
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "draw", "mirror1_ratio", "mirror2_ratio", "replica_ratio", "comparator_offset_v",
                         "code", "closest_code", "error_lsb", "gain_db"])
        for row in rows:
            writer.writerow([row[0], row[1], *(f"{value:.6g}" for value in row[2:6]), *row[6:9], f"{row[9]:.3f}"])

    typical = model.run(blocks["tt"], ptat(27))["gain_db"]
    print(f"model: nominal typical gain {typical:.3f} dB")
    for corner in CORNERS:
        mine = [row for row in rows if row[0] == corner]
        codes = [row[6] for row in mine]
        errors = np.array([row[8] for row in mine])
        gains = np.array([row[9] for row in mine])
        print(f"model: {corner}, {len(mine)} draws: codes {min(codes)} to {max(codes)}, calibration error 0 in "
              f"{np.sum(errors == 0)}, 1 in {np.sum(errors == 1)}, more in {np.sum(errors > 1)}; gain "
              f"{gains.min():.2f} to {gains.max():.2f} dB, sigma {gains.std(ddof=1):.3f} dB, beyond 1.5 dB of "
              f"the typical gain in {np.sum(np.abs(gains - typical) > 1.5)}")
    print(f"model: {len(rows)} rows in {path.relative_to(ROOT)}")


def cases(jobs):
    params = block_runs([("cases_tt", "tt", {})], jobs)["cases_tt"]
    model = Model(BUILD / "cases")
    iref = ptat(27)
    nominal = model.run(params, iref)

    # The DAC and Rref both follow iref, so no iref is out of range. Without iref both drops are
    # zero and the comparator's offset decides every bit: a negative offset keeps every bit.
    absent = 31 if params["comparator_offset"] < 0 else 0
    runs = {
        "nominal": (nominal, {"code": nominal["code"], "done": 1}),
        "reset at 420 ns for 100 ns": (model.run(params, iref, "+reset_pulse=420", stop_ns=1600),
                                       {"code": nominal["code"], "done": 1}),
        "clock stopped at 430 ns": (model.run(params, iref, "+clock_stop=430", stop_ns=1600),
                                    {"done": 0, "compare_enable": 1}),
        "iref absent when rst_n rises": (model.run(params, 0.0), {"code": absent, "done": 1}),
    }

    failures = 0
    lines = [f"model: closest code {closest_code(params, iref)} at any iref, offset {params['comparator_offset'] * 1e3:.3f} mV"]
    for name, (result, expected) in runs.items():
        wrong = {key: result[key] for key, value in expected.items() if result[key] != value}
        failures += bool(wrong)
        lines.append(f"model: {name}: code {result['code']}, done {result['done']}, compare_enable "
                     f"{result['compare_enable']}, gain {result['gain_db']:.2f} dB, "
                     f"{'FAIL ' + str(wrong) if wrong else 'as expected'}")
        (BUILD / "cases" / (re.sub(r"\W+", "_", name).strip("_") + ".log")).write_text(result["log"])
    lines.append(f"model: {failures} case(s) failed")
    (BUILD / "cases.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    if failures:
        raise RecordError(f"model: {failures} case(s) failed")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", choices=["temperature", "mismatch", "cases"])
    parser.add_argument("-j", "--jobs", type=int, default=3, help="block runs at once, one ngspice each")
    args = parser.parse_args(argv)
    try:
        {"temperature": temperature, "mismatch": mismatch, "cases": cases}[args.record](args.jobs)
    except (RecordError, MeasureError, subprocess.CalledProcessError) as error:
        print(f"record failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main(sys.argv[1:])
