#!/usr/bin/env python3
"""Stage gains at 28 GHz with gm held, over the crossings of the ranges, against the typical corner."""

import argparse
import csv
import itertools
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import tune
from corner import crossing, parted

# the 16 ends of the ranges, and the split of each part at both temperature ends
SWEEP = [crossing(*point) for point in itertools.product(("slow", "fast"), ("slow", "fast"),
                                                         ("cold", "hot"), ("1v14", "1v26"))]
SPLIT = [crossing(devices, passives, temperature, "1v20")
         for temperature in ("cold", "hot")
         for devices, passives in (("typical", "typical"), ("slow", "typical"), ("fast", "typical"),
                                   ("typical", "slow"), ("typical", "fast"))]
# npn, rppd and MIM corners parted at both temperature ends, at 1.14 V
PARTED = [parted(*point, "1v14") for point in itertools.product(("slow", "fast"), ("slow", "fast"),
                                                                  ("slow", "fast"), ("cold", "hot"))]
FIGURES = ("input_28", "stage1_28", "stage2_28", "s21_28")


def worst_each_sign(rows, name="s21_28"):
    """The points furthest above and below tt, in that order."""
    points = [row for row in rows if row["corner"] != "tt"]
    if not points:
        raise ValueError("no points besides tt")
    return (max(points, key=lambda row: row[f"{name}_change"])["corner"],
            min(points, key=lambda row: row[f"{name}_change"])["corner"])


def high_supply(name):
    """The same point at 1.26 V."""
    if not name.endswith("_1v14"):
        raise ValueError(f"{name} is not a 1.14 V point")
    return name[: -len("1v14")] + "1v26"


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


def simulate(corners, args):
    jobs = [{"name": args.name, "corner": corner, "deck": "stage_gain.sp", "circuits": args.circuits,
             "folder": str(tune.ROOT / "build/blocks" / args.name / corner)} for corner in corners]
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(tune.run, jobs))

    failed = [r["corner"] for r in results if r.get("failed") or any(f not in r for f in FIGURES)]
    if failed:
        raise SystemExit(f"crossing_sweep: no stage gains at {', '.join(failed)}")

    # An operating point can settle with no error away from the loop's balance, so the replica
    # must carry five times iref before a point counts.
    unbalanced = [r["corner"] for r in results if not balanced(r.get("rep_ratio"))]
    if unbalanced:
        raise SystemExit(f"crossing_sweep: the loop is off balance at {', '.join(unbalanced)}")
    return results


def changes(results, typical):
    rows = []
    for result in results:
        row = {"corner": result["corner"]}
        for name in FIGURES:
            row[name] = result[name]
            row[f"{name}_change"] = result[name] - typical[name]
        rows.append(row)
    return rows


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("points", choices=("sweep", "split", "parted"))
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--circuits", default=str(tune.ROOT / "circuits"))
    parser.add_argument("--name", default="crossing_sweep", help="run folder under build/blocks")
    parser.add_argument("--csv", help="table to write")
    parser.add_argument("--rst", action="store_true", help="print the changes as a list-table for the documents")
    parser.add_argument("--compare", help="CSV of an earlier run to print beside this one as a list-table")
    parser.add_argument("--parts", action="store_true", help="with --compare, every part and not S21 alone")
    args = parser.parse_args(argv)

    points = {"sweep": SWEEP, "split": SPLIT, "parted": PARTED}[args.points]
    results = simulate(["tt"] + points, args)
    rows = changes(results, results[0])

    # the worst point of each sign again at the high supply end
    if args.points == "parted":
        ends = [high_supply(name) for name in worst_each_sign(rows)]
        rows += changes(simulate(ends, args), results[0])

    for row in rows:
        print(f"{row['corner']:32s} " + " ".join(
            f"{name} {row[name]:7.3f} ({row[name + '_change']:+.2f})" for name in FIGURES))
    if args.points == "parted":
        print("worst above tt {} {:+.2f} dB, below {} {:+.2f} dB".format(
            *(value for corner in worst_each_sign(rows)
              for value in (corner, next(r["s21_28_change"] for r in rows if r["corner"] == corner)))))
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
