import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import flow_bench  # noqa: E402
from benches.flow_bench import BenchError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"


# SLACK

def test_corner_slacks_known_values():
    slacks = flow_bench.corner_slacks(CASES / "corner_slack.rpt")
    assert slacks == {("slow", "setup"): pytest.approx(-0.25), ("slow", "hold"): pytest.approx(0.0453),
                      ("fast", "setup"): pytest.approx(1.2345), ("fast", "hold"): pytest.approx(0.012)}


def test_worst_slack_either_corner():
    worst = flow_bench.worst_slacks(flow_bench.corner_slacks(CASES / "corner_slack.rpt"))
    assert worst["setup"] == pytest.approx(-0.25)
    assert worst["hold"] == pytest.approx(0.012)
    swapped = flow_bench.worst_slacks(flow_bench.corner_slacks(CASES / "corner_slack_swapped.rpt"))
    assert swapped["setup"] == pytest.approx(-0.25)
    assert swapped["hold"] == pytest.approx(0.012)


def test_missing_corner_fails():
    slacks = flow_bench.corner_slacks(CASES / "corner_slack_missing.rpt")
    with pytest.raises(BenchError, match="hold"):
        flow_bench.worst_slacks(slacks)


def test_garbled_slack_fails():
    with pytest.raises(BenchError, match="garbled"):
        flow_bench.corner_slacks(CASES / "corner_slack_garbled.rpt")


def test_missing_report_fails(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        flow_bench.corner_slacks(tmp_path / "corner_slack.rpt")
    (tmp_path / "empty.rpt").write_text("\n")
    with pytest.raises(BenchError, match="empty"):
        flow_bench.corner_slacks(tmp_path / "empty.rpt")


# ROUTING

def test_route_violations_last_pass():
    assert flow_bench.route_violations(CASES / "route.log") == {"route_drc": 3, "antenna_nets": 1}


def test_unfinished_route_fails():
    with pytest.raises(BenchError, match="did not complete"):
        flow_bench.route_violations(CASES / "route_unfinished.log")


def test_route_without_antenna_check_fails():
    with pytest.raises(BenchError, match="antenna"):
        flow_bench.route_violations(CASES / "route_no_antenna.log")


# CELLS AND AREA

def test_cell_usage():
    counts = flow_bench.cell_usage(CASES / "report.log")
    assert counts["Sequential cell"] == 4150
    assert counts["Total"] == 40912
    assert flow_bench.logic_cells(counts) == 40912 - 9000 - 700


def test_cell_usage_without_sequential_row_fails():
    with pytest.raises(BenchError, match="Sequential"):
        flow_bench.cell_usage(CASES / "report_no_sequential.log")


def test_core_area():
    assert flow_bench.core_area(CASES / "metrics.json") == pytest.approx(16384.5)
    with pytest.raises(BenchError, match="garbled"):
        flow_bench.core_area(CASES / "metrics_garbled.json")


# POWER

def test_total_power_in_mw():
    assert flow_bench.total_power_mw(CASES / "power.rpt") == pytest.approx(3.0531)


def test_power_total_must_add_up():
    with pytest.raises(BenchError, match="add up"):
        flow_bench.total_power_mw(CASES / "power_unbalanced.rpt")


def test_garbled_power_fails():
    with pytest.raises(BenchError, match="garbled"):
        flow_bench.total_power_mw(CASES / "power_garbled.rpt")


# WHOLE FOLDER

def flow_folder(root):
    logs = root / "logs" / flow_bench.STAGE
    reports = root / "reports" / flow_bench.STAGE
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    shutil.copy(CASES / "corner_slack.rpt", reports / "corner_slack.rpt")
    shutil.copy(CASES / "power.rpt", reports / "typical_power.rpt")
    shutil.copy(CASES / "route.log", logs / "5_2_route.log")
    shutil.copy(CASES / "report.log", logs / "6_report.log")
    shutil.copy(CASES / "metrics.json", logs / "6_report.json")
    return logs, reports


def test_flow_figures(tmp_path):
    flow_folder(tmp_path)
    figures = flow_bench.flow_figures(tmp_path)
    assert figures["setup_slack_ns"] == pytest.approx(-0.25)
    assert figures["hold_slack_ns"] == pytest.approx(0.012)
    assert figures["violations"] == 4
    assert figures["flip_flops"] == 4150
    assert figures["core_area_um2"] == pytest.approx(16384.5)
    assert figures["logic_power_mw"] == pytest.approx(3.0531)


def test_flow_figures_missing_power_fails(tmp_path):
    _, reports = flow_folder(tmp_path)
    (reports / "typical_power.rpt").unlink()
    with pytest.raises(BenchError, match="missing"):
        flow_bench.flow_figures(tmp_path)


def test_missing_library_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(BenchError, match="missing library"):
        flow_bench.synthesis_power(tmp_path / "run")


def test_unset_flow_home_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(BenchError, match="FLOW_HOME"):
        flow_bench.synthesis_power(tmp_path / "run")
