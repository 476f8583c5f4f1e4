import os
import subprocess
import sys
from pathlib import Path

import pytest

from measure import MeasureError
from measure.balance import coupling_totals, difference, differences

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
PAIRS = {"b": ("bp", "bn"), "c": ("cp", "cn"), "e": ("ep", "en")}


# reading the extracted netlist

def test_totals_sum_every_capacitor_on_a_net():
    totals = coupling_totals(CASES / "balance_even.spice", "core")
    assert totals["bp"] == pytest.approx(13.5e-15)
    assert totals["cn"] == pytest.approx(9.5e-15)
    assert totals["vss"] == pytest.approx(96e-15)


def test_balanced_pairs_give_zero():
    totals = coupling_totals(CASES / "balance_even.spice", "core")
    assert max(differences(totals, PAIRS).values()) == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("emitters", [("ep", "en"), ("en", "ep")])
def test_unbalance_on_either_side(emitters):
    # 40 fF against 60 fF, the 10 fF between the two counting on both
    totals = coupling_totals(CASES / "balance_uneven.spice", "core")
    found = differences(totals, {"b": ("bp", "bn"), "e": emitters})
    assert found["e"] == pytest.approx(1 / 3, rel=1e-9)
    assert max(found.values()) == found["e"]


def test_other_subcircuits_are_ignored():
    with pytest.raises(MeasureError):
        coupling_totals(CASES / "balance_even.spice", "driver28_core")


# failures

def test_missing_net_raises():
    totals = coupling_totals(CASES / "balance_even.spice", "core")
    with pytest.raises(MeasureError):
        difference(totals, "fp", "fn")


@pytest.mark.parametrize("name", ["balance_garbled.spice", "no_such_file.spice"])
def test_bad_files_raise(name):
    with pytest.raises(MeasureError):
        coupling_totals(CASES / name, "driver28_core")


def test_continued_capacitor_raises(tmp_path):
    netlist = tmp_path / "continued.spice"
    netlist.write_text(".subckt core bp bn\nCw0 bp bn 2f\n+ m=2\n.ends core\n")
    with pytest.raises(MeasureError):
        coupling_totals(netlist, "core")


# the bench's own failures, one line on stderr each

@pytest.mark.parametrize("name", ["balance_missing_net.spice", "balance_garbled.spice",
                                  "balance_even.spice", "no_such_file.spice"])
def test_bench_fails_with_one_line(name):
    environment = dict(os.environ, SIGNOFF_NETLIST=str(CASES / name))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "balance.py")], env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""
    assert len(done.stderr.splitlines()) == 1
