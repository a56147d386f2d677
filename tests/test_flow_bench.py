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


# STOPPED FLOW

def test_utilization_stop_known_answer():
    stop = flow_bench.utilization_stop(CASES / "place_gp_stop.log")
    assert stop["stage"] == "global placement"
    assert stop["reason"] == "[ERROR GPL-0301] Utilization 108.939 % exceeds 100%."
    assert stop["violations"] == 20000
    assert stop["figures"]["placement_utilization_pct"] == pytest.approx(108.939)


def test_utilization_stop_garbled_fails():
    with pytest.raises(BenchError, match="garbled"):
        flow_bench.utilization_stop(CASES / "place_gp_stop_garbled.log")


def test_placement_without_stop_fails():
    with pytest.raises(BenchError, match="GPL-0301"):
        flow_bench.utilization_stop(CASES / "place_gp_no_stop.log")


def test_congestion_stop_known_answer():
    stop = flow_bench.congestion_stop(CASES / "grt_stop.log")
    assert stop["stage"] == "global route"
    assert stop["reason"] == "[ERROR GRT-0116] Global routing finished with congestion."
    assert stop["violations"] == 17
    assert "M2 12, M3 5" in stop["note"]


def test_congestion_total_must_add_up():
    with pytest.raises(BenchError, match="add up"):
        flow_bench.congestion_stop(CASES / "grt_stop_unbalanced.log")


def test_global_route_without_stop_fails():
    with pytest.raises(BenchError, match="GRT-0116"):
        flow_bench.congestion_stop(CASES / "grt_no_stop.log")


def stopped_folder(root, names, stop="place_gp_stop.log"):
    logs = root / "orfs" / "logs" / flow_bench.STAGE
    logs.mkdir(parents=True)
    for name in names:
        (logs / name).write_text("Elapsed time: 0:01.00[h:]min:sec.\n")
    shutil.copy(CASES / stop, logs / names[-1])
    (root / "flow.log").write_text("make: *** Error 2\n")
    return logs


def test_stopped_stage_in_flow_order(tmp_path):
    for names in (["1_synth.log", "1_2_yosys.log", "2_1_floorplan.log"],
                  ["2_1_floorplan.log", "1_2_yosys.log", "1_synth.log"]):
        folder = tmp_path / str(len(list(tmp_path.iterdir())))
        folder.mkdir()
        for name in names:
            (folder / name).write_text("x\n")
        assert flow_bench.stopped_stage(folder) == "2_1_floorplan.log"


def test_flow_stop_reads_last_stage(tmp_path):
    stopped_folder(tmp_path, ["1_synth.log", "2_4_floorplan_pdn.log", "3_1_place_gp_skip_io.log"])
    stop = flow_bench.flow_stop(tmp_path / "orfs", 2, tmp_path / "flow.log")
    assert stop["violations"] == 20000
    route = tmp_path / "route"
    stopped_folder(route, ["3_5_place_dp.log", "4_1_cts.log", "5_1_grt.log"], stop="grt_stop.log")
    assert flow_bench.flow_stop(route / "orfs", 2, route / "flow.log")["violations"] == 17


def test_flow_stop_past_the_stopped_stage_fails(tmp_path):
    logs = stopped_folder(tmp_path, ["1_synth.log", "3_1_place_gp_skip_io.log"])
    (logs / "3_2_place_iop.log").write_text("[ERROR ODB-0000] crashed\n")
    with pytest.raises(BenchError, match="no measured stop"):
        flow_bench.flow_stop(tmp_path / "orfs", 2, tmp_path / "flow.log")


def test_flow_stop_without_logs_fails(tmp_path):
    (tmp_path / "orfs").mkdir()
    with pytest.raises(BenchError, match="no stage log"):
        flow_bench.flow_stop(tmp_path / "orfs", 2, tmp_path / "flow.log")


def test_bench_prints_a_measured_stop(tmp_path, monkeypatch, capsys):
    def stopped_run(folder):
        stopped_folder(folder, ["1_synth.log", "3_1_place_gp_skip_io.log"])
        return 180.0, 250.0, 2
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(flow_bench, "run_flow", stopped_run)
    assert flow_bench.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "# flow stopped at global placement: [ERROR GPL-0301] Utilization 108.939 % exceeds 100%."
    assert all(" = " not in line for line in lines if line.startswith("#"))
    assert "violations = 20000" in lines
    assert "placement_utilization_pct = 108.939" in lines
    assert not any(line.startswith(("setup_slack_ns", "hold_slack_ns")) for line in lines)


def test_bench_fails_on_a_crash(tmp_path, monkeypatch):
    def crashed_run(folder):
        stopped_folder(folder, ["1_synth.log", "2_1_floorplan.log"])
        return 60.0, 60.0, 2
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(flow_bench, "run_flow", crashed_run)
    assert flow_bench.main() == 1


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
