#!/usr/bin/env python3
"""Block decks of the core over corners and tuning points, on the estimated wiring."""

import argparse
import itertools
import json
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent

sys.path.insert(0, str(ROOT / "benches"))
from corner import CORNERS, header  # noqa: E402

CELLS = ["transformer", "input_stage", "output_stage", "driver28_core", "bias_dac", "strongarm", "driver28"]


def copy_circuits(folder, lbyp, circuits, only=""):
    """Copy the circuits, with lbyp in series with each plate of every emitter bypass unit."""
    target = folder / "circuits"
    target.mkdir(parents=True, exist_ok=True)
    for cell in CELLS:
        text = (circuits / f"{cell}.spice").read_text()
        if lbyp:
            lines = []
            for line in text.splitlines():
                match = re.match(r"^(XCe\w*) (\S+) (\S+) (cap_cmim.*)$", line)
                if match and match.group(1).startswith(only or "XCe"):
                    name, plus, minus, rest = match.groups()
                    lines.append(f"L{name}p {plus} {plus}_{name} {lbyp}")
                    lines.append(f"L{name}n {minus} {minus}_{name} {lbyp}")
                    line = f"{name} {plus}_{name} {minus}_{name} {rest}"
                lines.append(line)
            text = "\n".join(lines) + "\n"
        (target / f"{cell}.spice").write_text(text)


def run(job):
    folder = Path(job["folder"])
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    deck = job.get("deck", "passband.sp")
    copy_circuits(folder, job.get("lbyp"), Path(job.get("circuits", ROOT / "circuits")), job.get("lbyp_only", ""))
    (folder / "corner.spice").write_text(header(job["corner"], job.get("seed")))
    tuning = [f".param {name}={value}" for name, value in job.get("params", {}).items()]
    tuning += job.get("extra", [])
    (folder / "tuning.spice").write_text("\n".join(tuning) + "\n")
    text = (HERE / deck).read_text()
    if deck == "gain_mismatch.sp":
        text = text.replace(".include driver28.spice\n", ".include driver28.spice\n.include tuning.spice\n")
        for cell in CELLS:
            text = text.replace(f".include {cell}.spice", f".include circuits/{cell}.spice")
    text = text.replace(".include ../../circuits/", ".include circuits/")
    (folder / deck).write_text(text)
    shutil.copy(job.get("wiring", HERE / "wiring.spice"), folder / "wiring.spice")
    spiceinit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    (folder / ".spiceinit").write_text(spiceinit.read_text() + "set num_threads=1\n")
    env = dict(os.environ, PDK="ihp-sg13g2")
    with open(folder / "log.txt", "w") as log:
        subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT, env=env)
    return summary(folder, job)


def band(folder, scale):
    rows = []
    for line in (folder / f"passband_{scale}.txt").read_text().splitlines():
        values = [float(v) for v in line.split()]
        rows.append((values[0], values[1], values[3], values[5], values[7], values[9], values[11]))
    return rows


def summary(folder, job):
    log = (folder / "log.txt").read_text()
    result = {"corner": job["corner"], "name": job["name"]}
    # A singular matrix that gmin stepping then solved is only a warning.
    if re.search(r"^error|fatal|timestep too small|singular matrix(?![\s\S]*gmin stepping completed)", log, re.M | re.I):
        result["failed"] = True
        return result
    if job.get("deck") == "core_compression.sp":
        return {**result, **levels(folder / "compression.txt")}
    if job.get("deck", "passband.sp") != "passband.sp":
        for name, value in re.findall(r"^figure (\w+) = (\S+)", log, re.M):
            result[name] = float(value) if re.match(r"^-?[\d.]", value) else value
        return result
    for scale in ("0.8", "1.0", "1.2"):
        path = folder / f"passband_{scale}.txt"
        if not path.exists():
            result["failed"] = True
            return result
        rows = band(folder, scale)
        inband = [r for r in rows if 25.99e9 <= r[0] <= 30.01e9]
        s21 = [r[1] for r in inband]
        at28 = min(rows, key=lambda r: abs(r[0] - 28e9))
        peak = max(rows, key=lambda r: r[1])
        result[scale] = {
            "s21": round(at28[1], 2),
            "ripple": round(max(s21) - min(s21), 2),
            "peak_ghz": round(peak[0] / 1e9, 2),
            "s11": round(max(r[2] for r in inband), 2),
            "s22": round(max(r[3] for r in inband), 2),
            "s12": round(at28[4], 1),
            "k": round(min(r[5] for r in rows if 1e9 <= r[0] <= 60e9), 2),
            "g1": round(at28[6], 2),
        }
    match = re.search(r"^figure supply_mw (\S+)", log, re.M)
    if match:
        result["supply_mw"] = round(float(match.group(1)), 2)
    return result


def levels(path, start=1e-9, level=0.5e-9, steps=16, first_dbm=-36.0):
    """Output power, stage gains and the output 1 dB point of the stepped tone."""
    import numpy
    data = numpy.loadtxt(path)
    time = data[:, 0]
    waves = {"base1": data[:, 1], "collector1": data[:, 2], "base2": data[:, 3], "output": data[:, 4]}
    rows = []
    for step in range(steps):
        end = start + (step + 1) * level
        window = (time >= end - level / 2) & (time <= end)
        phase = 2 * numpy.pi * 28e9 * time[window]
        basis = numpy.vstack([numpy.sin(phase), numpy.cos(phase), numpy.ones(window.sum())]).T
        amplitude = {}
        for name, wave in waves.items():
            fit = numpy.linalg.lstsq(basis, wave[window], rcond=None)[0]
            amplitude[name] = float(numpy.hypot(fit[0], fit[1]))
        source_dbm = first_dbm + 2 * step
        output_dbm = 10 * numpy.log10(amplitude["output"] ** 2 / 200 / 1e-3)
        rows.append((source_dbm, output_dbm, 20 * numpy.log10(amplitude["base2"] / amplitude["base1"]),
                     20 * numpy.log10(amplitude["output"] / amplitude["base2"]), amplitude["base1"], amplitude["base2"]))
    small = rows[0][1] - rows[0][0]
    point = None
    for low, high in zip(rows, rows[1:]):
        if low[1] - low[0] > small - 1 >= high[1] - high[0]:
            share = (low[1] - low[0] - small + 1) / ((low[1] - low[0]) - (high[1] - high[0]))
            point = round(low[1] + share * (high[1] - low[1]), 2)
            break
    return {"op1db_dbm": point, "gain_db": round(small, 2),
            "levels": [[round(x, 2) if abs(x) > 0.01 else round(x, 4) for x in row] for row in rows]}


def worst(results):
    """Worst figures over corners and neutralization scales."""
    keys = [r for r in results if not r.get("failed")]
    if len(keys) < len(results):
        return {"failed": True}
    scales = ("0.8", "1.0", "1.2")
    return {
        "s21_min": min(r["1.0"]["s21"] for r in keys),
        "s21_max": max(r["1.0"]["s21"] for r in keys),
        "ripple": max(r["1.0"]["ripple"] for r in keys),
        "ripple_all": max(r[s]["ripple"] for r in keys for s in scales),
        "s11": max(r[s]["s11"] for r in keys for s in scales),
        "s22": max(r[s]["s22"] for r in keys for s in scales),
        "s22_nominal": max(r["1.0"]["s22"] for r in keys),
        "k": min(r[s]["k"] for r in keys for s in scales),
    }


def show(result):
    if result.get("failed"):
        return f"{result['name']} {result['corner']}: ngspice failed"
    if "1.0" not in result:
        figures = " ".join(f"{k} {v}" for k, v in result.items() if k not in ("name", "corner"))
        return f"{result['name']} {result['corner']}: {figures}"
    nominal = result["1.0"]
    k = min(result[s]["k"] for s in ("0.8", "1.0", "1.2"))
    return (f"{result['name']} {result['corner']}: s21 {nominal['s21']} ripple {nominal['ripple']} "
            f"peak {nominal['peak_ghz']} GHz s11 {nominal['s11']} s22 {nominal['s22']} s12 {nominal['s12']} "
            f"stage1 {nominal['g1']} k {k} supply {result.get('supply_mw')} mW")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plan", nargs="?", help="JSON list of points, each {name, params, extra, lbyp, circuits}")
    parser.add_argument("--corners", default="tt slow_hot fast_cold")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--limit", type=int, default=200, help="most points to run")
    parser.add_argument("--deck", default="passband.sp")
    parser.add_argument("--seeds", default="")
    parser.add_argument("--json", action="store_true", help="print each result as JSON")
    args = parser.parse_args(argv)
    points = json.loads(Path(args.plan).read_text()) if args.plan else [{"name": "nominal"}]
    points = points[: args.limit]
    seeds = [int(s) for s in args.seeds.split()] or [None]
    jobs = []
    for point, corner, seed in itertools.product(points, args.corners.split(), seeds):
        tag = corner + (f"_seed{seed}" if seed else "")
        jobs.append({**point, "corner": corner, "seed": seed, "deck": args.deck,
                     "folder": str(ROOT / "build/blocks/tune" / point["name"] / tag)})
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(run, jobs))
    status = 0
    for point in points:
        mine = [r for r in results if r["name"] == point["name"]]
        for result in mine:
            print(json.dumps(result) if args.json else show(result))
            status |= bool(result.get("failed"))
        if args.deck == "passband.sp":
            print("WORST", point["name"], json.dumps(worst(mine)), flush=True)
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
