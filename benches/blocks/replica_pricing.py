#!/usr/bin/env python3
"""Prices the replica's share of the gain spread on the block decks, without changing circuits/."""

import argparse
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
sys.path.insert(0, str(HERE))
import tune  # noqa: E402

BUILD = ROOT / "build/blocks/replica_pricing"

# rppd at tt: about 479 ohm um at l=1.58u, and 257 ohm a um of length at w=1u
EMITTER_OHM_UM = 479.0
X2_OHM_PER_UM = 257.0
X2_EMITTER_UA = 84.0

STAGE_CORNERS = ["tt", "npn_fast_rc_slow_cold_1v14", "npn_slow_rc_fast_hot_1v14", "slow_cold"]


def drop(text, millivolts):
    """Replica and stage-2 emitters at a larger drop, X2 raised by the same drop."""
    ohms = 126.0 * millivolts / 32.0
    width = EMITTER_OHM_UM / ohms
    text = re.sub(r"^(XRe[23]\w+ \S+ vss vss rppd) w=3.8u l=1.58u", rf"\1 w={width:.2f}u l=1.58u", text, flags=re.M)
    length = 2.83 + (millivolts - 32.0) * 1000.0 / X2_EMITTER_UA / X2_OHM_PER_UM
    return re.sub(r"^(XRx2\d x2e vss vss rppd) w=1u l=2.83u", rf"\1 w=1u l={length:.2f}u", text, flags=re.M)


def more_replica(text, instances):
    """The replica in more instances and each output half in eight times as many, at today's
    density and drop.

    Rrep, the replica base resistor and the stage-2 ballast are scaled, so the balance and
    every base drop stay where they are, and the neutralization keeps 13 of 16 emitters. T3,
    the feedback and the collector network are not retuned."""
    half = 8 * instances
    extra = round(13 * instances / 2) - 13
    first = {}
    for source in text.splitlines():
        match = re.match(r"^(XQ2[ab]|XRe2[ab]|XQ3|XRe3)1 (.*)$", source)
        if match:
            first[match.group(1)] = match.group(2).split(";")[0].rstrip()
    lines = []
    for line in text.splitlines():
        lines.append(line)
        match = re.match(r"^(XQ2[ab]|XRe2[ab])16 ", line)
        if match:
            lines += [f"{match.group(1)}{index} {first[match.group(1)]}" for index in range(17, half + 1)]
        match = re.match(r"^(XQ3|XRe3)2 ", line)
        if match:
            lines += [f"{match.group(1)}{index} {first[match.group(1)]}" for index in range(3, instances + 1)]
        match = re.match(r"^(XN2[ab])2 (\S+) (\S+) (\S+) (\S+) npn13G2", line)
        if match and extra:
            nodes = " ".join(match.groups()[1:])
            lines.append(f"{match.group(1)}3 {nodes} npn13G2 Nx={extra // 2}")
            lines.append(f"{match.group(1)}4 {nodes} npn13G2 Nx={extra - extra // 2}")
    text = "\n".join(lines) + "\n"
    text = text.replace("XRbl x2 ct vss rppd w=1u l=5.88u m=16", f"XRbl x2 ct vss rppd w=1u l=5.88u m={half}")
    text = re.sub(r"^XRrb x2 rb vss rppd w=1u", f"XRrb x2 rb vss rppd w={instances / 2:g}u", text, flags=re.M)
    return re.sub(r"^XRrep vdd rc vss rppd w=2u", f"XRrep vdd rc vss rppd w={instances:g}u", text, flags=re.M)


VARIANTS = {
    "today": lambda text: text,
    "drop48": lambda text: drop(text, 48),
    "drop64": lambda text: drop(text, 64),
    "replica3": lambda text: more_replica(text, 3),
    "replica4": lambda text: more_replica(text, 4),
}


def circuits(name):
    folder = BUILD / name / "circuits"
    folder.mkdir(parents=True, exist_ok=True)
    for cell in tune.CELLS:
        text = (ROOT / "circuits" / f"{cell}.spice").read_text()
        if cell == "output_stage":
            text = VARIANTS[name](text)
        (folder / f"{cell}.spice").write_text(text)
    return folder


def replica_sigma(name, seeds, jobs):
    """gain_mismatch.sh with the replica group alone, from a copy of the tree with the variant."""
    tree = BUILD / name / "tree"
    (tree / "benches/blocks").mkdir(parents=True, exist_ok=True)
    if (tree / "circuits").exists():
        shutil.rmtree(tree / "circuits")
    shutil.copytree(BUILD / name / "circuits", tree / "circuits")
    shutil.copy(ROOT / "benches/corner.py", tree / "benches/corner.py")
    for deck in ("gain_mismatch.sh", "gain_mismatch.sp"):
        shutil.copy(HERE / deck, tree / "benches/blocks" / deck)
    env = dict(os.environ, SEEDS=seeds, JOBS=str(jobs))
    result = subprocess.run(["sh", str(tree / "benches/blocks/gain_mismatch.sh"), "tt", "replica"],
                            capture_output=True, text=True, env=env)
    match = re.search(r"^replica\s+min (\S+) max (\S+) sigma (\S+)", result.stdout, re.M)
    if result.returncode or not match:
        return {"failed": True, "log": result.stderr[-400:]}
    return {"min": float(match.group(1)), "max": float(match.group(2)), "sigma": float(match.group(3))}


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("variants", nargs="*", default=list(VARIANTS))
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--seeds", default="1 2 3 4 5 6 7 8")
    args = parser.parse_args(argv)
    jobs = []
    for name in args.variants:
        folder = circuits(name)
        for corner in STAGE_CORNERS:
            jobs.append({"name": name, "corner": corner, "deck": "stage_gain.sp", "circuits": str(folder),
                         "folder": str(BUILD / name / "stage_gain" / corner)})
        jobs.append({"name": name, "corner": "tt", "deck": "core_compression.sp", "circuits": str(folder),
                     "folder": str(BUILD / name / "core_compression")})
        jobs.append({"name": name, "corner": "tt", "deck": "gain_mismatch.sp", "circuits": str(folder),
                     "folder": str(BUILD / name / "gain_mismatch")})
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(tune.run, jobs))
    status = 0
    for name in args.variants:
        row = {"variant": name}
        for job, result in zip(jobs, results):
            if job["name"] != name:
                continue
            if result.get("failed"):
                status = 1
                row[f"{job['deck']} {job['corner']}"] = "failed"
                continue
            if job["deck"] == "stage_gain.sp":
                row[job["corner"]] = {key: result.get(key) for key in
                                      ("s21_28", "ihalf1", "ihalf2", "x2_headroom", "replica_vcb", "stage2_vcb")}
            elif job["deck"] == "core_compression.sp":
                row["op1db_dbm"] = result.get("op1db_dbm")
            else:
                row["closest_code"] = result.get("best_code")
                row["supply_mw"] = result.get("supply_mw")
                row["s21_real_dac"] = result.get("s21_28_db")
        row["replica_group"] = replica_sigma(name, args.seeds, args.jobs)
        status |= bool(row["replica_group"].get("failed"))
        print(json.dumps(row), flush=True)
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
