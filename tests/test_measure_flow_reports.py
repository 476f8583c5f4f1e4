import shutil
from pathlib import Path

import pytest

from measure import MeasureError
from measure.flow_reports import derate_pct, flow_figures, path_delay, route_violations, worst_slack

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def swapped(report):
    first, second = report.split("Startpoint:")[1:]
    return "Startpoint:" + second + "Startpoint:" + first


def test_setup_slack_known_answer():
    # recovery path 1.476 ns, output path 1.053975 ns
    assert worst_slack(case("sta_setup.rpt")) == pytest.approx(1.053975, abs=1e-6)


def test_hold_slack_known_answer():
    assert worst_slack(case("sta_hold.rpt")) == pytest.approx(0.141, abs=1e-6)


@pytest.mark.parametrize("name, worst", [("sta_setup.rpt", 1.053975), ("sta_hold.rpt", 0.141)])
def test_worst_slack_in_both_orders(name, worst):
    report = case(name)
    assert worst_slack(report) == worst_slack(swapped(report)) == pytest.approx(worst, abs=1e-6)


def test_violated_slack_keeps_its_sign():
    report = case("sta_setup.rpt").replace("1.053975   slack (MET)", "-0.250000   slack (VIOLATED)")
    assert worst_slack(report) == pytest.approx(-0.25, abs=1e-6)


def test_path_delay_known_answer():
    # 0.1 + 0.05 + 0.3 + 0.25 ns of cells and nets; the ports and the clock edge are left out
    assert path_delay(case("sta_setup_path_plain.rpt")) == pytest.approx(0.7, abs=1e-6)
    assert path_delay(case("sta_hold_path_plain.rpt")) == pytest.approx(0.24, abs=1e-6)


def test_late_derate_known_answer():
    assert derate_pct(case("sta_setup_path.rpt"), case("sta_setup_path_plain.rpt"), late=True) == pytest.approx(5.0, abs=1e-3)


def test_early_derate_known_answer():
    assert derate_pct(case("sta_hold_path.rpt"), case("sta_hold_path_plain.rpt"), late=False) == pytest.approx(5.0, abs=1e-3)


def test_derate_reports_in_swapped_order_turn_negative():
    assert derate_pct(case("sta_setup_path_plain.rpt"), case("sta_setup_path.rpt"), late=True) < -4.7
    assert derate_pct(case("sta_hold_path_plain.rpt"), case("sta_hold_path.rpt"), late=False) < -5.2


def test_derate_of_two_different_paths_fails():
    with pytest.raises(MeasureError):
        derate_pct(case("sta_setup_path.rpt"), case("sta_hold_path_plain.rpt"), late=True)


def test_route_violations_after_the_last_iteration():
    assert route_violations(case("route.log")) == 0
    assert route_violations(case("route.log").replace("violations = 0.", "violations = 3.")) == 3


def test_route_violations_listed_in_the_drc_report():
    assert route_violations(case("route.log"), case("route_drc.rpt")) == 2


@pytest.mark.parametrize("report", [
    "",
    "No paths found.\n",
    case("sta_setup.rpt").split("slack (MET)")[0],
    case("sta_setup.rpt").replace("1.053975   slack (MET)", "1.053975   slack (VIOLATED)"),
    case("sta_setup.rpt").replace("1.053975   slack", "1.05x975   slack"),
])
def test_garbled_timing_report_fails(report):
    with pytest.raises(MeasureError):
        worst_slack(report)


@pytest.mark.parametrize("report", [
    "",
    case("sta_setup_path_plain.rpt").replace("5.460000 ^ done_reg/Q", "5.560000 ^ done_reg/Q"),
    case("sta_setup_path_plain.rpt").replace("5.710500   data arrival time", "5.810500   data arrival time"),
    case("sta_setup_path_plain.rpt").split("data arrival time")[0],
])
def test_garbled_path_fails(report):
    with pytest.raises(MeasureError):
        path_delay(report)


def test_route_log_without_a_count_fails():
    with pytest.raises(MeasureError):
        route_violations("[INFO DRT-0195] Start 0th optimization iteration.\n")


def flow_run(folder):
    for corner in ("slow", "fast"):
        reports = folder / "timing" / corner
        reports.mkdir(parents=True)
        (reports / "check_setup.rpt").write_text("")
        for kind in ("setup", "hold"):
            for suffix in (".rpt", "_path.rpt", "_path_plain.rpt"):
                shutil.copy(CASES / f"sta_{kind}{suffix}", reports / f"{kind}{suffix}")
    design = Path("ihp-sg13g2") / "calibration_sar" / "base"
    (folder / "orfs" / "logs" / design).mkdir(parents=True)
    (folder / "orfs" / "reports" / design).mkdir(parents=True)
    shutil.copy(CASES / "route.log", folder / "orfs" / "logs" / design / "5_2_route.log")
    (folder / "orfs" / "reports" / design / "5_route_drc.rpt").write_text("")
    return folder


def test_flow_figures_of_a_run_folder(tmp_path):
    figures = flow_figures(flow_run(tmp_path))
    assert figures["setup_slack_slow_ns"] == pytest.approx(1.053975, abs=1e-6)
    assert figures["hold_slack_fast_ns"] == pytest.approx(0.141, abs=1e-6)
    assert figures["derate_pct"] == pytest.approx(5.0, abs=1e-3)
    assert figures["route_violations"] == 0


def test_flow_run_with_a_missing_report_fails(tmp_path):
    folder = flow_run(tmp_path)
    (folder / "timing" / "fast" / "hold_path_plain.rpt").unlink()
    with pytest.raises(MeasureError):
        flow_figures(folder)


def test_flow_run_with_unconstrained_paths_fails(tmp_path):
    folder = flow_run(tmp_path)
    (folder / "timing" / "slow" / "check_setup.rpt").write_text("Warning: There is 1 unconstrained endpoint.\n")
    with pytest.raises(MeasureError):
        flow_figures(folder)
