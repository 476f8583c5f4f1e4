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
    target = iref * params["reference_resistance"]
    per_unit = params["dac_unit_current"] * params["replica_ratio"] * params["sense_resistance"]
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
    assert 16.5 < float(found["gain_db"]) < 19.0


@pytest.mark.parametrize("iref, code", [(20e-6, 0), (250e-6, 31)])
def test_reference_outside_the_range_ends_at_a_rail(image, iref, code):
    status, found = run(image, f"+params={PARAMS}", f"+iref={iref}")
    assert status == 0
    assert int(found["code"]) == code


def test_more_reference_current_gives_a_higher_code(image):
    _, low = run(image, f"+params={PARAMS}", "+iref=90e-6")
    _, high = run(image, f"+params={PARAMS}", "+iref=110e-6")
    assert int(low["code"]) < int(high["code"])


def test_missing_parameter_fails(image, tmp_path):
    short = tmp_path / "short.txt"
    short.write_text("".join(line + "\n" for line in PARAMS.read_text().splitlines() if "stage2_slope" not in line))
    status, found = run(image, f"+params={short}")
    assert status != 0 and "code" not in found


@pytest.mark.parametrize("text", ["dac_unit_current twenty\n", "no_such_parameter 1\n", "mirror1_ratio 8\n"])
def test_garbled_parameter_fails(image, tmp_path, text):
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(PARAMS.read_text() + text)
    status, found = run(image, f"+params={garbled}")
    assert status != 0 and "code" not in found


def test_no_parameter_file_fails(image, tmp_path):
    status, found = run(image, f"+params={tmp_path / 'none.txt'}")
    assert status != 0 and "code" not in found
