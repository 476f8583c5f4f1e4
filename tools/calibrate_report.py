#!/usr/bin/env python3
"""Summary of the main job: the calibrated code, its error, the gain and the power of one function run."""

import re
import sys
from pathlib import Path

FIGURES = {
    "cal_code": "calibrated code",
    "best_code": "closest code in the sweep",
    "cal_error_lsb": "calibration error (LSB)",
    "gain_db": "gain at 28 GHz (dB)",
    "power_mw": "supply power (mW)",
}


def read_figures(path):
    """The `name = number` lines of a bench log; every figure of the summary must be there once."""
    found = {}
    for line in Path(path).read_text().splitlines():
        match = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if match and match.group(1) in FIGURES:
            name, value = match.groups()
            if name in found:
                raise ValueError(f"{path}: {name} is printed twice")
            try:
                found[name] = float(value)
            except ValueError:
                raise ValueError(f"{path}: {name} is not a number: {value!r}") from None
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}; the function bench did not finish")
    return found


def report(figures):
    lines = []
    for name, text in FIGURES.items():
        value = figures[name]
        lines.append(f"{text:28s} {value:.0f}" if name.endswith("code") or name.endswith("lsb")
                     else f"{text:28s} {value:.2f}")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 1:
        print("usage: calibrate_report.py COMMAND_LOG", file=sys.stderr)
        return 2
    try:
        figures = read_figures(argv[0])
    except (OSError, ValueError) as error:
        print(f"calibrate_report: {error}", file=sys.stderr)
        return 1
    print(report(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
