import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import calibrate_report  # noqa: E402

LOG = """bench started
gain_db = 17.5905
cal_code = 13
best_code = 12
cal_error_lsb = 1
code_margin = 12
power_mw = 17.4508
"""


def test_reads_each_figure(tmp_path):
    log = tmp_path / "command.log"
    log.write_text(LOG)
    figures = calibrate_report.read_figures(log)
    assert figures == {"gain_db": 17.5905, "cal_code": 13, "best_code": 12, "cal_error_lsb": 1, "power_mw": 17.4508}
    text = calibrate_report.report(figures)
    assert "17.59" in text and "17.45" in text and "closest code in the sweep    12" in text


def test_missing_figure_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text(LOG.replace("power_mw = 17.4508\n", ""))
    with pytest.raises(ValueError, match="power_mw"):
        calibrate_report.read_figures(log)


def test_garbled_figure_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text(LOG.replace("17.5905", "17.59.05"))
    with pytest.raises(ValueError, match="gain_db"):
        calibrate_report.read_figures(log)


def test_missing_log_fails(tmp_path):
    assert calibrate_report.main([str(tmp_path / "none.log")]) == 1
