#!/usr/bin/env python3
"""Merge parallel MOS fingers of an extracted netlist into one instance with m, for simulation.

Magic writes one MOS for every drawn finger, so a drawn current-steering array comes out as
hundreds of devices that share all four nets. ngspice spends its time evaluating each of them.
Fingers with the same model, gate, body, length, width and the same pair of source and drain
nets become one instance with m equal to their count. The kit divides its MOS mismatch sigma by
sqrt(m w l), so the merged instance has the spread of the fingers' sum. Junction areas and
perimeters are kept as the mean of the fingers, each taken on the side it connects to.
Capacitors, resistors and every other line are copied unchanged.
"""

import re
import sys

MOS = re.compile(r"sg13_(lv|hv)_(nmos|pmos)", re.I)
JUNCTIONS = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa]?)", re.I)
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class NetlistError(Exception):
    pass


def number(text, where):
    match = NUMBER.fullmatch(text.strip("'\"{}"))
    if not match:
        raise NetlistError(f"{where}: '{text}' is no number")
    return float(match[1]) * SCALES[match[2].lower()]


def joined_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise NetlistError("the netlist starts with a continuation line")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def parse_mos(line, where):
    words = line.split()
    models = [index for index, word in enumerate(words) if MOS.fullmatch(word)]
    if len(models) != 1 or models[0] != 5:
        raise NetlistError(f"{where}: a MOS line needs a name, four nets and one model: '{line[:80]}'")
    values = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        if not equals or not key or not value:
            raise NetlistError(f"{where}: cannot read '{word}'")
        values[key.lower()] = value
    for key in ("w", "l"):
        if key not in values:
            raise NetlistError(f"{where}: the MOS has no {key}")
        number(values[key], where)
    return words[0], words[1:5], words[5], values


def merged_subcircuit(lines, where):
    groups, order, kept = {}, [], []
    for line in lines:
        words = line.split()
        if len(words) > 5 and words[0][0] in "XxMm" and any(MOS.fullmatch(word) for word in words):
            name, nets, model, values = parse_mos(line, f"{where}, {words[0]}")
            drain, gate, source, body = nets
            others = tuple(sorted((key, value) for key, value in values.items() if key not in JUNCTIONS and key != "m"))
            key = (model.lower(), gate, body, tuple(sorted((drain, source))), others)
            count = number(values.get("m", "1"), f"{where}, {name}")
            if count != round(count) or count < 1:
                raise NetlistError(f"{where}, {name}: m={values['m']} is no whole count")
            if key not in groups:
                groups[key] = {"name": name, "nets": nets, "model": model, "values": values, "count": 0, "sums": dict.fromkeys(JUNCTIONS, 0.0)}
                order.append(("mos", key))
            group = groups[key]
            swapped = (drain, source) != (group["nets"][0], group["nets"][2])
            for side in JUNCTIONS:
                value = number(values.get(side, "0"), f"{where}, {name}")
                group["sums"][JUNCTIONS[side] if swapped else side] += value * count
            group["count"] += int(round(count))
        else:
            order.append(("line", line))

    for kind, item in order:
        if kind == "line":
            kept.append(item)
            continue
        group = groups[item]
        values = dict(group["values"])
        for side in JUNCTIONS:
            if side in values or group["sums"][side]:
                values[side] = f"{group['sums'][side] / group['count']:.6g}"
        values.pop("m", None)
        if group["count"] > 1:
            values["m"] = str(group["count"])
        kept.append(" ".join([group["name"], *group["nets"], group["model"], *(f"{key}={value}" for key, value in values.items())]))
    return kept, sum(group["count"] for group in groups.values()), len(groups)


def merge(text, where="netlist"):
    """The netlist with parallel MOS merged, and (fingers, instances) over all subcircuits."""
    lines, out, body, inside = joined_lines(text), [], [], None
    fingers = instances = 0
    for line in lines:
        head = line.split()[0].lower() if line.split() else ""
        if head == ".subckt":
            if inside:
                raise NetlistError(f"{where}: .subckt {line.split()[1]} opens inside {inside}")
            inside = line.split()[1] if len(line.split()) > 1 else "?"
            out.append(line)
            body = []
        elif head == ".ends":
            if not inside:
                raise NetlistError(f"{where}: .ends with no .subckt")
            kept, count, groups = merged_subcircuit(body, f"{where}, {inside}")
            out += kept + [line]
            fingers, instances, inside = fingers + count, instances + groups, None
        elif inside:
            body.append(line)
        else:
            out.append(line)
    if inside:
        raise NetlistError(f"{where}: .subckt {inside} has no .ends")
    if not fingers:
        raise NetlistError(f"{where}: no MOS inside a subcircuit")
    return "\n".join(out) + "\n", fingers, instances


def main(argv):
    if len(argv) != 3:
        print("usage: merge_parallel.py EXTRACTED.spice MERGED.spice", file=sys.stderr)
        return 2
    source, target = argv[1], argv[2]
    try:
        with open(source) as handle:
            text = handle.read()
        merged, fingers, instances = merge(text, source)
        header = f"* generated by tools/merge_parallel.py from {source}: {fingers} MOS fingers as {instances} instances\n"
        with open(target, "w") as handle:
            handle.write(header + merged)
    except (OSError, NetlistError) as error:
        print(f"merge_parallel: {error}", file=sys.stderr)
        return 1
    print(f"{target}: {fingers} MOS fingers as {instances} instances")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
