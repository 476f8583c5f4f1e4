#!/usr/bin/env python3
"""Write an ngspice header (models, temperature, vdd, iref) for one corner of the specification."""

import argparse
import itertools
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


# Points of the crossing sweep, named npn_DEVICES_rc_PASSIVES_TEMPERATURE_SUPPLY (for example
# npn_fast_rc_slow_cold_1v26): the npn13G2 and MOS corner, the rppd and cap_cmim corner, the
# temperature end and the supply.
DEVICES = {"slow": ("ss", "wcs"), "typical": ("tt", "typ"), "fast": ("ff", "bcs")}
PASSIVES = {"slow": "wcs", "typical": "typ", "fast": "bcs"}
TEMPERATURES = {"cold": (-20, 84.34e-6), "room": (27, 100e-6), "hot": (85, 119.32e-6)}
SUPPLIES = {"1v14": 1.14, "1v20": 1.20, "1v26": 1.26}


def crossing(devices, passives, temperature, supply):
    name = f"npn_{devices}_rc_{passives}_{temperature}_{supply}"
    process, hbt = DEVICES[devices]
    temp, iref = TEMPERATURES[temperature]
    CORNERS[name] = (process, PASSIVES[passives], PASSIVES[passives], hbt, SUPPLIES[supply], temp, iref)
    return name


for _point in itertools.product(DEVICES, PASSIVES, TEMPERATURES, SUPPLIES):
    crossing(*_point)


# rppd and cap_cmim are separate layers in the kit, so these points move them apart, named
# npn_DEVICES_r_RPPD_c_MIM_TEMPERATURE_SUPPLY (for example npn_fast_r_slow_c_fast_cold_1v14)
def parted(devices, rppd, mim, temperature, supply):
    name = f"npn_{devices}_r_{rppd}_c_{mim}_{temperature}_{supply}"
    process, hbt = DEVICES[devices]
    temp, iref = TEMPERATURES[temperature]
    CORNERS[name] = (process, PASSIVES[rppd], PASSIVES[mim], hbt, SUPPLIES[supply], temp, iref)
    return name


for _point in itertools.product(DEVICES, PASSIVES, PASSIVES, TEMPERATURES, SUPPLIES):
    parted(*_point)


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
