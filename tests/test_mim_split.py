import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "blocks"))
import mim_split  # noqa: E402

STAGE = """XCcb bp bn cap_cmim w=5.65u l=5.65u  ; tunes T1
XCcbx bp bn cap_cmim w=2u l=2u
XRfp cp fp vss rppd w=2u l=2.78u
"""


def test_scale_caps_moves_the_area_by_the_factor_and_nothing_else():
    text = mim_split.scale_caps(STAGE, ["XCcb"], 1.1)
    first, second, third = text.splitlines()
    side = 5.65 * math.sqrt(1.1)
    assert f"w={side:.4g}u l={side:.4g}u" in first
    assert second == STAGE.splitlines()[1] and third == STAGE.splitlines()[2]
    smaller = mim_split.scale_caps(STAGE, ["XCcb"], 0.9).splitlines()[0]
    assert f"w={5.65 * math.sqrt(0.9):.4g}u" in smaller


def test_scale_caps_refuses_a_missing_instance():
    with pytest.raises(ValueError, match="XCc2"):
        mim_split.scale_caps(STAGE, ["XCc2"], 1.1)


def test_typical_mim_either_corner():
    assert mim_split.typical_mim("npn_slow_r_fast_c_slow_hot_1v14") == ("npn_slow_r_fast_c_typical_hot_1v14", 1.1)
    assert mim_split.typical_mim("npn_fast_r_slow_c_fast_cold_1v14") == ("npn_fast_r_slow_c_typical_cold_1v14", 0.9)
    with pytest.raises(ValueError):
        mim_split.typical_mim("npn_fast_rc_slow_cold_1v14")


def test_scale_lengths_touches_rppd_only():
    text = mim_split.scale_lengths(STAGE, r"XR", 0.9)
    assert "l=2.502u" in text and "XCcb bp bn cap_cmim w=5.65u l=5.65u" in text
