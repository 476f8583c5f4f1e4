#!/usr/bin/env python3
"""Stage gains at 28 GHz with gm held, over the crossings of the ranges, against the typical corner."""

import argparse
import csv
import itertools
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import tune
from corner import crossing

# the 16 ends of the ranges, and the split of each part at both temperature ends
SWEEP = [crossing(*point) for point in itertools.product(("slow", "fast"), ("slow", "fast"),
                                                         ("cold", "hot"), ("1v14", "1v26"))]
SPLIT = [crossing(devices, passives, temperature, "1v20")
         for temperature in ("cold", "hot")
         for devices, passives in (("typical", "typical"), ("slow", "typical"), ("fast", "typical"),
                                   ("typical", "slow"), ("typical", "fast"))]
FIGURES = ("input_28", "stage1_28", "stage2_28", "s21_28")


def balanced(ratio, tolerance=0.01):
    """True when the replica carries five times iref within the tolerance."""
    return isinstance(ratio, float) and abs(ratio - 1.0) <= tolerance


def rst_table(rows):
    """The change of each point from tt as a reStructuredText list-table."""
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - point", "     - input (dB)", "     - stage 1 (dB)", "     - stage 2 (dB)", "     - S21 (dB)"]
    for row in rows[1:]:
        lines.append(f"   * - {row['corner']}")
        lines += [f"     - {row[name + '_change']:+.2f}" for name in FIGURES]
    return "\n".join(lines)


def compare_table(before, rows, names=("s21_28",)):
    """Changes from tt of an earlier run's CSV beside this run's, as a list-table."""
    with open(before, newline="") as table:
        earlier = {row["corner"]: row for row in csv.DictReader(table)}
    titles = {"input_28": "input", "stage1_28": "stage 1", "stage2_28": "stage 2", "s21_28": "S21"}
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - point"]
    for name in names:
        lines += [f"     - {titles[name]} before (dB)", f"     - {titles[name]} after (dB)"]
    for row in rows[1:]:
        if row["corner"] not in earlier:
            raise SystemExit(f"crossing_sweep: {before} has no point {row['corner']}")
        lines.append(f"   * - {row['corner']}")
        for name in names:
            lines += [f"     - {float(earlier[row['corner']][name + '_change']):+.2f}",
                      f"     - {row[name + '_change']:+.2f}"]
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("points", choices=("sweep", "split"))
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--circuits", default=str(tune.ROOT / "circuits"))
    parser.add_argument("--name", default="crossing_sweep", help="run folder under build/blocks")
    parser.add_argument("--csv", help="table to write")
    parser.add_argument("--rst", action="store_true", help="print the changes as a list-table for the documents")
    parser.add_argument("--compare", help="CSV of an earlier run to print beside this one as a list-table")
    parser.add_argument("--parts", action="store_true", help="with --compare, every part and not S21 alone")
    args = parser.parse_args(argv)

    corners = ["tt"] + (SWEEP if args.points == "sweep" else SPLIT)
    jobs = [{"name": args.name, "corner": corner, "deck": "stage_gain.sp", "circuits": args.circuits,
             "folder": str(tune.ROOT / "build/blocks" / args.name / corner)} for corner in corners]
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(tune.run, jobs))

    failed = [r["corner"] for r in results if r.get("failed") or any(f not in r for f in FIGURES)]
    if failed:
        print(f"crossing_sweep: no stage gains at {', '.join(failed)}", file=sys.stderr)
        return 1

    # An operating point can settle with no error away from the loop's balance, so the replica
    # must carry five times iref before a point counts.
    unbalanced = [r["corner"] for r in results if not balanced(r.get("rep_ratio"))]
    if unbalanced:
        print(f"crossing_sweep: the loop is off balance at {', '.join(unbalanced)}", file=sys.stderr)
        return 1
    typical = results[0]
    rows = []
    for result in results:
        row = {"corner": result["corner"]}
        for name in FIGURES:
            row[name] = result[name]
            row[f"{name}_change"] = result[name] - typical[name]
        rows.append(row)
        print(f"{row['corner']:32s} " + " ".join(
            f"{name} {row[name]:7.3f} ({row[name + '_change']:+.2f})" for name in FIGURES))
    if args.rst:
        print(rst_table(rows))
    if args.compare:
        print(compare_table(args.compare, rows, FIGURES if args.parts else ("s21_28",)))
    if args.csv:
        with open(args.csv, "w", newline="") as out:
            writer = csv.DictWriter(out, fieldnames=list(rows[0]))
            writer.writeheader()
            writer.writerows(rows)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
