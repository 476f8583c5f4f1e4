#!/usr/bin/env python3
"""Stage gains with one group of cap_cmim instances moved by the MIM corner, all else typical."""

import argparse
import csv
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import tune
from crossing_sweep import FIGURES, balanced

# groups by cell and instance name
GROUPS = {
    "tuning": {"input_stage": ["XCcb"]},
    "collector": {"output_stage": ["XCc2"]},
    "feedback": {"input_stage": ["XCfp", "XCfn"], "output_stage": ["XCfp", "XCfn"]},
    "bypass": {"input_stage": ["XCe1a", "XCe1b"]},
    "centre_tap": {"input_stage": ["XCct"], "output_stage": ["XCct"]},
    "decoupling": {"driver28_core": ["XCdd"]},
}
GROUPS["all"] = {cell: [name for group in GROUPS.values() for name in group.get(cell, [])]
                 for cell in ("input_stage", "output_stage", "driver28_core")}
MIM = {"slow": 1.1, "fast": 0.9}

# rppd groups by cell and a pattern of instance names
RPPD = {
    "stage-1 emitters": ("input_stage", r"XRe1"),
    "stage-1 feedback": ("input_stage", r"XRf[pn]$"),
    "stage-1 load": ("input_stage", r"XRc$"),
    "X1 emitter and ballasts": ("input_stage", r"XR(x1\d|bx|bl)$"),
    "stage-2 emitters": ("output_stage", r"XRe2"),
    "replica emitters": ("output_stage", r"XRe3"),
    "stage-2 feedback": ("output_stage", r"XRf[pn]$"),
    "stage-2 shunt": ("output_stage", r"XRc$"),
    "X2 emitters and ballasts": ("output_stage", r"XR(x2\d|bx|bl|rb)$"),
    "centre-tap dampers": ("input_stage|output_stage", r"XRct$"),
    "sense and reference strings": ("output_stage", r"XR(rep|s\d|r\d)$"),
    "supply damper": ("driver28_core", r"XRdd$"),
}


def scale_caps(text, names, factor):
    """Scale w and l of the named cap_cmim instances by the square root of factor."""
    side = math.sqrt(factor)
    found = set()

    def size(match):
        return f"{match.group(1)}={float(match.group(2)) * side:.4g}u"

    lines = []
    for line in text.splitlines():
        name = line.split()[0] if line.split() else ""
        if name in names and "cap_cmim" in line:
            line = re.sub(r"\b([wl])=([\d.]+)u", size, line)
            found.add(name)
        lines.append(line)
    missing = set(names) - found
    if missing:
        raise ValueError(f"no cap_cmim named {', '.join(sorted(missing))}")
    return "\n".join(lines) + "\n"


def scale_lengths(text, pattern, factor):
    """Scale l of the rppd instances whose names match pattern."""
    lines = []
    for line in text.splitlines():
        name = line.split()[0] if line.split() else ""
        if re.match(pattern, name) and " rppd " in line:
            line = re.sub(r"\bl=([\d.]+)u", lambda m: f"l={float(m.group(1)) * factor:.4g}u", line)
        lines.append(line)
    return "\n".join(lines) + "\n"


def rppd_split(args):
    """S21 and stage changes at tt with one rppd group's length scaled, the others typical."""
    jobs = []
    for group in [None] + list(RPPD):
        tag = "rppd_" + (re.sub(r"\W+", "_", group) if group else "none")
        folder = tune.ROOT / "build/blocks" / args.name / tag
        target = folder.parent / (tag + "_circuits")
        target.mkdir(parents=True, exist_ok=True)
        for cell in tune.CELLS:
            text = (Path(args.circuits) / f"{cell}.spice").read_text()
            if group and re.fullmatch(RPPD[group][0], cell):
                text = scale_lengths(text, RPPD[group][1], args.rppd)
            (target / f"{cell}.spice").write_text(text)
        jobs.append({"name": tag, "corner": "tt", "deck": "stage_gain.sp", "circuits": str(target),
                     "folder": str(folder), "group": group or "none"})
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(tune.run, jobs))
    bad = [j["group"] for j, r in zip(jobs, results)
           if r.get("failed") or any(f not in r for f in FIGURES) or not balanced(r.get("rep_ratio"))]
    if bad:
        print(f"mim_split: no balanced stage gains with {', '.join(bad)} moved", file=sys.stderr)
        return 1
    reference = results[0]
    for job_, result in zip(jobs[1:], results[1:]):
        print(f"{job_['group']:28s} " + " ".join(f"{name} {result[name] - reference[name]:+.3f}" for name in FIGURES)
              + f" stage-1 current {result['ihalf1'] / reference['ihalf1'] - 1:+.3f}")
    return 0


def typical_mim(corner):
    """A parted point with its MIM corner set to typical, and the factor that corner gave."""
    match = re.match(r"^(npn_\w+?_r_\w+?_c_)(slow|fast)(_\w+)$", corner)
    if not match:
        raise ValueError(f"{corner} is not a parted point with a slow or fast MIM corner")
    return match.group(1) + "typical" + match.group(3), MIM[match.group(2)]


def circuits_with(folder, group, factor, source):
    target = folder / "circuits"
    target.mkdir(parents=True, exist_ok=True)
    for cell in tune.CELLS:
        text = (source / f"{cell}.spice").read_text()
        names = GROUPS[group].get(cell) if group else None
        if names:
            text = scale_caps(text, names, factor)
        (target / f"{cell}.spice").write_text(text)
    return target


def job(args, corner, group, factor):
    tag = f"{corner}_{group or 'none'}_{factor}"
    folder = tune.ROOT / "build/blocks" / args.name / tag
    circuits = circuits_with(folder.parent / (tag + "_circuits"), group, factor, Path(args.circuits))
    return {"name": tag, "corner": corner, "deck": "stage_gain.sp", "circuits": str(circuits),
            "folder": str(folder), "group": group or "none", "factor": factor}


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("points", nargs="*", default=["npn_fast_r_slow_c_fast_cold_1v14", "npn_slow_r_fast_c_slow_hot_1v14"],
                        help="parted points whose MIM corner is split")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--circuits", default=str(tune.ROOT / "circuits"))
    parser.add_argument("--name", default="mim_split", help="run folder under build/blocks")
    parser.add_argument("--csv", help="table to write")
    parser.add_argument("--rppd", type=float, help="instead, scale each rppd group's length by this at tt")
    args = parser.parse_args(argv)
    if args.rppd:
        return rppd_split(args)

    # tt both ways, and each point from its typical-MIM twin by its own MIM corner
    cases = [("tt", factor) for factor in (1.1, 0.9)] + [typical_mim(point) for point in args.points]
    jobs = []
    for corner, factor in cases:
        jobs.append(job(args, corner, None, 1.0))
        jobs += [job(args, corner, group, factor) for group in GROUPS]
    unique = {j["name"]: j for j in jobs}
    with ThreadPoolExecutor(args.jobs) as pool:
        results = {j["name"]: r for j, r in zip(unique.values(), pool.map(tune.run, unique.values()))}

    bad = [name for name, r in results.items()
           if r.get("failed") or any(f not in r for f in FIGURES) or not balanced(r.get("rep_ratio"))]
    if bad:
        print(f"mim_split: no balanced stage gains at {', '.join(bad)}", file=sys.stderr)
        return 1

    rows = []
    for corner, factor in cases:
        reference = results[f"{corner}_none_1.0"]
        for group in GROUPS:
            result = results[f"{corner}_{group}_{factor}"]
            row = {"corner": corner, "mim": factor, "group": group}
            row.update({f"{name}_change": result[name] - reference[name] for name in FIGURES})
            rows.append(row)
            print(f"{corner:36s} x{factor} {group:11s} " + " ".join(
                f"{name} {row[name + '_change']:+.3f}" for name in FIGURES))
    if args.csv:
        with open(args.csv, "w", newline="") as out:
            writer = csv.DictWriter(out, fieldnames=list(rows[0]))
            writer.writeheader()
            writer.writerows(rows)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
