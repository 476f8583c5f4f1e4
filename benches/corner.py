#!/usr/bin/env python3
"""Write an ngspice header (models, temperature, vdd, iref) for one corner of the specification."""

import argparse
import os
import sys

# Same corners as the locked limits file; block benches outside signoff use this table.
# process, res, cap, hbt, vdd, temp, iref
CORNERS = {
    "tt": ("tt", "typ", "typ", "typ", 1.20, 27, 100e-6),
    "slow_cold": ("ss", "wcs", "wcs", "wcs", 1.14, -20, 84.34e-6),
    "slow_hot": ("ss", "wcs", "wcs", "wcs", 1.14, 85, 119.32e-6),
    "fast_cold": ("ff", "bcs", "bcs", "bcs", 1.26, -20, 84.34e-6),
    "fast_hot": ("ff", "bcs", "bcs", "bcs", 1.26, 85, 119.32e-6),
}

# crossings of the ranges, outside CI; the same as benches/crossings.toml
CORNERS |= {
    "fast_hot_low_supply": ("ff", "bcs", "bcs", "bcs", 1.14, 85, 119.32e-6),
    "slow_devices_fast_passives": ("ss", "bcs", "bcs", "wcs", 1.14, -20, 84.34e-6),
    "fast_devices_slow_passives": ("ff", "wcs", "wcs", "bcs", 1.26, 85, 119.32e-6),
}


def header(corner, seed=None):
    if corner not in CORNERS:
        raise SystemExit(f"corner.py: unknown corner {corner!r}")
    process, res, cap, hbt, vdd, temp, iref = CORNERS[corner]
    models = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/models")
    tail = "_mismatch" if seed else ""
    lines = [
        f".lib {models}/cornerMOSlv.lib mos_{process}{tail}",
        f".lib {models}/cornerRES.lib res_{res}{tail}",
        f".lib {models}/cornerCAP.lib cap_{cap}{tail}",
        f".lib {models}/cornerHBT.lib hbt_{hbt}{tail}",
        f".option seed={seed or 1}",
        f".temp {temp}",
        f".param vdd={vdd}",
        f".param iref={iref}",
    ]
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner", choices=sorted(CORNERS))
    parser.add_argument("--seed", type=int, default=None, help="mismatch sample, 1 or more")
    args = parser.parse_args(argv)
    sys.stdout.write(header(args.corner, args.seed))


if __name__ == "__main__":
    main(sys.argv[1:])
