"""Balance of extracted wiring capacitance between the p and n nets of differential pairs."""

import math
import re

from measure import MeasureError

SUFFIX = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "meg": 1e6}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnum])?f?", re.I)


def value_of(text):
    """A SPICE value such as 4.1e-15, 4.1f or 4.1fF, in SI units."""
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(text)
    scale = SUFFIX[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def coupling_totals(path, cell):
    """Sum of the extracted coupling capacitors (Cw lines) on each net of one subcircuit, in F.

    Magic writes every wiring capacitor of a flat extraction as 'CwN net net value'. A Cw line
    of any other shape, a continuation of one, or a value that is not a finite positive number
    raises rather than being skipped, because a dropped capacitor would hide an unbalance.
    """
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None

    totals = {}
    inside = found = False
    previous = ""
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()

        # the cell's own subcircuit only
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1].lower() == cell.lower()
            found = found or inside
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("+") and previous.startswith("cw"):
            raise MeasureError(f"{path}:{number}: a wiring capacitor continues on a second line")
        elif inside and keyword.startswith("cw"):
            try:
                if len(fields) != 4:
                    raise ValueError(line)
                farads = value_of(fields[3])
            except ValueError:
                raise MeasureError(f"{path}:{number}: cannot read the capacitor '{line.strip()}'") from None
            if not math.isfinite(farads) or farads <= 0:
                raise MeasureError(f"{path}:{number}: capacitor {fields[0]} has the value {fields[3]}")
            for net in {fields[1], fields[2]}:
                totals[net] = totals.get(net, 0.0) + farads
        previous = keyword

    if not found:
        raise MeasureError(f"{path} holds no subcircuit {cell}")
    if not totals:
        raise MeasureError(f"{path}: subcircuit {cell} has no wiring capacitors")
    return totals


def difference(totals, p, n):
    """|Cp - Cn| / max(Cp, Cn) of one pair of nets, as a fraction."""
    missing = [net for net in (p, n) if net not in totals]
    if missing:
        raise MeasureError(f"no wiring capacitance on {', '.join(missing)}")
    cp, cn = totals[p], totals[n]
    return abs(cp - cn) / max(cp, cn)


def differences(totals, pairs):
    """Difference of each named pair, from a {name: (p, n)} mapping."""
    if not pairs:
        raise MeasureError("there are no pairs to compare")
    return {name: difference(totals, p, n) for name, (p, n) in pairs.items()}
