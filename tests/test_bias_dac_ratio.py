"""The X1 lines of bias_dac are written out at x1_ratio times the X2 lines; they must stay so."""

import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCALE = {"u": 1e-6, "n": 1e-9}


def devices(text):
    params = {key: float(value) for key, value in re.findall(r"(?m)^\.param\s+(\w+)=([\d.]+)", text)}
    found = {}
    for line in text.splitlines():
        match = re.match(r"(XM[12]\w+)\s+(?:\S+\s+){4}sg13_lv_pmos\s+(.*)", line.split(";")[0])
        if not match:
            continue
        values = dict(re.findall(r"(\w+)=(\S+)", match[2]))
        width, length = (float(values[key][:-1]) * SCALE[values[key][-1]] for key in ("w", "l"))
        count = eval(values.get("m", "1").strip("{}"), {}, params)
        found[match[1]] = (width * count, length)
    return params, found


def ratio_errors(text):
    params, found = devices(text)
    ratio = params["x1_ratio"]
    errors = []
    for name, (width, length) in found.items():
        if not name.startswith("XM1"):
            continue
        partner = found.get("XM2" + name[3:])
        if partner is None:
            errors.append(f"{name} has no X2 line")
        elif partner[1] != length or abs(width - ratio * partner[0]) > 1e-12:
            errors.append(f"{name} is not {ratio:g} times XM2{name[3:]}")
    return errors, len(found)


def test_circuit_follows_x1_ratio():
    errors, count = ratio_errors((ROOT / "circuits" / "bias_dac.spice").read_text())
    assert count == 40
    assert errors == []


def test_an_x1_line_left_at_its_old_size_is_found():
    text = (ROOT / "circuits" / "bias_dac.spice").read_text()
    slipped = text.replace("XM1b3 s13 bias vdd vdd sg13_lv_pmos w=48u", "XM1b3 s13 bias vdd vdd sg13_lv_pmos w=12u")
    assert slipped != text
    errors, _ = ratio_errors(slipped)
    assert errors == ["XM1b3 is not 4 times XM2b3"]


def test_a_missing_ratio_parameter_fails():
    text = (ROOT / "circuits" / "bias_dac.spice").read_text().replace(".param x1_ratio=4", "")
    with pytest.raises(KeyError):
        ratio_errors(text)
