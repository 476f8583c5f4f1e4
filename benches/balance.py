#!/usr/bin/env python3
"""balance bench: p against n wiring capacitance of the stage nets in the extracted core."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasureError  # noqa: E402
from measure.balance import coupling_totals, differences  # noqa: E402

CELL = "driver28_core"

# figure name: p net, n net
PAIRS = {
    "b1": ("b1p", "b1n"),
    "c1": ("c1p", "c1n"),
    "e1": ("xstage1_e1p", "xstage1_e1n"),
    "f1": ("xstage1_fp", "xstage1_fn"),
    "b2": ("b2p", "b2n"),
    "c2": ("c2p", "c2n"),
    "e2": ("xstage2_e2p", "xstage2_e2n"),
    "f2": ("xstage2_fp", "xstage2_fn"),
}


def main():
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        raise MeasureError("SIGNOFF_NETLIST is not set; run the bench through signoff")
    totals = coupling_totals(netlist, CELL)
    pairs = differences(totals, PAIRS)

    print(f"worst_pct = {100 * max(pairs.values()):.4g}")
    for name, value in pairs.items():
        print(f"{name}_pct = {100 * value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as failure:
        print(f"balance: {failure}", file=sys.stderr)
        sys.exit(1)
