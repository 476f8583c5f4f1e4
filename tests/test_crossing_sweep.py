import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "blocks"))
import crossing_sweep  # noqa: E402

ROWS = [
    {"corner": "tt", "input_28": -5.0, "input_28_change": 0.0, "stage1_28": 4.0, "stage1_28_change": 0.0,
     "stage2_28": 8.0, "stage2_28_change": 0.0, "s21_28": 14.0, "s21_28_change": 0.0},
    {"corner": "npn_fast_rc_slow_cold_1v14", "input_28": -4.5, "input_28_change": 0.5,
     "stage1_28": 3.8, "stage1_28_change": -0.2, "stage2_28": 8.3, "stage2_28_change": 0.3,
     "s21_28": 14.6, "s21_28_change": 0.6},
]


def write_before(path, change):
    path.write_text("corner,input_28_change,stage1_28_change,stage2_28_change,s21_28_change\n"
                    "tt,0,0,0,0\n"
                    f"npn_fast_rc_slow_cold_1v14,0.1,0.2,0.3,{change}\n")


def test_sweep_names_sixteen_distinct_points():
    assert len(set(crossing_sweep.SWEEP)) == 16
    assert "npn_slow_rc_fast_hot_1v14" in crossing_sweep.SWEEP


def test_table_keeps_sign(tmp_path):
    table = crossing_sweep.rst_table(ROWS)
    assert "     - +0.60" in table and "     - -0.20" in table
    before = tmp_path / "before.csv"
    write_before(before, -1.25)
    table = crossing_sweep.compare_table(before, ROWS)
    assert table.splitlines()[-2:] == ["     - -1.25", "     - +0.60"]


def test_compare_refuses_a_missing_point(tmp_path):
    before = tmp_path / "before.csv"
    before.write_text("corner,s21_28_change\ntt,0\n")
    with pytest.raises(SystemExit, match="no point npn_fast_rc_slow_cold_1v14"):
        crossing_sweep.compare_table(before, ROWS)


def test_compare_refuses_a_garbled_figure(tmp_path):
    before = tmp_path / "before.csv"
    write_before(before, "x1.2")
    with pytest.raises(ValueError):
        crossing_sweep.compare_table(before, ROWS)


def test_balance_refuses_an_off_point_either_side():
    assert crossing_sweep.balanced(0.9976)
    assert not crossing_sweep.balanced(0.94)
    assert not crossing_sweep.balanced(1.06)
    assert not crossing_sweep.balanced(None)


def test_parted_names_sixteen_points_with_rppd_and_mim_apart():
    assert len(set(crossing_sweep.PARTED)) == 16
    assert "npn_slow_r_fast_c_slow_hot_1v14" in crossing_sweep.PARTED
    assert all(name.endswith("_1v14") for name in crossing_sweep.PARTED)


def test_parted_corner_keeps_rppd_and_mim_apart():
    from corner import CORNERS
    assert CORNERS["npn_fast_r_slow_c_fast_cold_1v14"][1:4] == ("wcs", "bcs", "bcs")
    assert CORNERS["npn_fast_rc_slow_cold_1v14"][1:4] == ("wcs", "wcs", "bcs")


def test_worst_each_sign_either_order():
    rows = [dict(ROWS[0]), {"corner": "a", "s21_28_change": -1.2}, {"corner": "b", "s21_28_change": 0.7}]
    assert crossing_sweep.worst_each_sign(rows) == ("b", "a")
    assert crossing_sweep.worst_each_sign([rows[0], rows[2], rows[1]]) == ("b", "a")
    with pytest.raises(ValueError):
        crossing_sweep.worst_each_sign(rows[:1])


def test_high_supply_refuses_another_supply():
    assert crossing_sweep.high_supply("npn_slow_r_fast_c_slow_hot_1v14") == "npn_slow_r_fast_c_slow_hot_1v26"
    with pytest.raises(ValueError):
        crossing_sweep.high_supply("npn_slow_r_fast_c_slow_hot_1v26")
