"""The behavioural model in Icarus, on the typical parameters that the model bench wrote."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "model" / "driver28_model.sv", ROOT / "model" / "driver28_model_tb.sv", ROOT / "rtl" / "calibration_sar.sv"]
PARAMS = ROOT / "tests" / "cases" / "model_params_tt.txt"

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus Verilog is not installed")


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    path = tmp_path_factory.mktemp("model") / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(path), "-s", "driver28_model_tb", *map(str, SOURCES)], check=True)
    return path


def run(image, *plusargs):
    result = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True)
    return result.returncode, dict(re.findall(r"(?m)^model (\w+) = (\S+)$", result.stdout))


def reference_code(params, iref):
    """Closest code after calibration, by hand from the same parameters."""
    units = params["dac_base_units"] + params["dac_half_cell"]
    target = params["copy_ratio"] * iref * params["reference_resistance"]
    per_unit = params["dac_unit_ratio"] * iref * params["replica_ratio"] * params["sense_resistance"]
    return min(range(32), key=lambda code: abs((units + code) * per_unit - target))


def params():
    values = {}
    for line in PARAMS.read_text().splitlines():
        if not line.startswith("#"):
            name, value = line.split()
            values[name] = float(value)
    return values


def test_typical_start_up(image):
    status, found = run(image, f"+params={PARAMS}", "+iref=100e-6")
    assert status == 0
    assert found["done"] == "1" and found["compare_enable"] == "0"
    assert int(found["code"]) == reference_code(params(), 100e-6)
    assert 13.5 < float(found["gain_db"]) < 16.5


def test_absent_reference_leaves_the_offset_to_decide(image):
    status, found = run(image, f"+params={PARAMS}", "+iref=0")
    assert status == 0 and found["done"] == "1"
    assert int(found["code"]) == (31 if params()["comparator_offset"] < 0 else 0)


def test_code_follows_the_ratios_not_iref(image):
    _, low = run(image, f"+params={PARAMS}", "+iref=84e-6")
    _, high = run(image, f"+params={PARAMS}", "+iref=119e-6")
    assert int(low["code"]) == int(high["code"]) == reference_code(params(), 100e-6)


def test_larger_copy_ratio_gives_a_higher_code(image, tmp_path):
    raised = tmp_path / "raised.txt"
    raised.write_text(re.sub(r"(?m)^copy_ratio (\S+)$", lambda match: f"copy_ratio {1.1 * float(match.group(1)):.6g}",
                             PARAMS.read_text()))
    _, nominal = run(image, f"+params={PARAMS}", "+iref=100e-6")
    _, higher = run(image, f"+params={raised}", "+iref=100e-6")
    assert int(higher["code"]) > int(nominal["code"])


def test_missing_parameter_fails(image, tmp_path):
    short = tmp_path / "short.txt"
    short.write_text("".join(line + "\n" for line in PARAMS.read_text().splitlines() if "stage2_slope" not in line))
    status, found = run(image, f"+params={short}")
    assert status != 0 and "code" not in found


@pytest.mark.parametrize("text", ["dac_unit_ratio twenty\n", "no_such_parameter 1\n", "mirror1_ratio 8\n"])
def test_garbled_parameter_fails(image, tmp_path, text):
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(PARAMS.read_text() + text)
    status, found = run(image, f"+params={garbled}")
    assert status != 0 and "code" not in found


def test_no_parameter_file_fails(image, tmp_path):
    status, found = run(image, f"+params={tmp_path / 'none.txt'}")
    assert status != 0 and "code" not in found
