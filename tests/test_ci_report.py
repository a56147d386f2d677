import json
import shutil
from pathlib import Path

import pytest

from doc import ci_report

CASES = Path(__file__).resolve().parent / "cases" / "ci_report"


def config():
    return ci_report.read_config(CASES / "config.toml", CASES)


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASES / "run", folder)
    return folder


def main(folder, tests=812.4, signoff=7100.0):
    return ci_report.main(["--tests-seconds", str(tests), "--signoff-seconds", str(signoff), "--out", str(folder),
                           "--config", str(CASES / "config.toml"), "--root", str(CASES)])


def add_item(report, check, item):
    data = json.loads(report.read_text())
    data["checks"][check]["items"].append(item)
    report.write_text(json.dumps(data))


def cpu_by_run(runs):
    return {(run.owner, run.bench, run.run): run.cpu for run in runs}


# KNOWN ANSWERS

def test_cpu_of_every_run_and_the_totals():
    collected = ci_report.collect(CASES / "run", config())
    assert collected["problems"] == []
    assert cpu_by_run(collected["spec"]) == {
        ("spec", "loop", "tt"): 1510.5, ("spec", "loop", "ss_hot_wire_ff_0.3"): 1820.0,
        ("spec", "model", "tt"): 2000.2,
        ("spec", "refrx", "tt"): 8.7, ("spec", "refrx", "ss_hot"): 11.2, ("spec", "refrx", "ff_cold"): 6.4}
    assert [run.run for run in collected["spec"] if run.bench == "refrx"] == ["tt", "ss_hot", "ff_cold"]
    assert ci_report.total(collected["spec"]) == (pytest.approx(5357.0), 6, 0)
    assert cpu_by_run(collected["faults"]) == {
        ("dco_band6_load", "model", "tt"): 1900.5, ("dco_band6_load", "model", "ss_hot"): 2100.0,
        ("dco_band6_load", "model", "ff_cold"): 1700.0,
        ("refrx_weak_output", "refrx", "tt"): 9.1, ("refrx_weak_output", "refrx", "ss_hot"): 7.6,
        ("refrx_weak_output", "refrx", "ff_cold"): 7.1}
    assert ci_report.total(collected["faults"]) == (pytest.approx(5724.3), 6, 0)


def test_the_printed_report(capsys):
    main(CASES / "run")
    text = capsys.readouterr().out
    assert "spec check cpu_s = 5357.0 over 6 runs\n" in text
    assert "fault reruns cpu_s = 5724.3 over 6 runs\n" in text
    assert "spec check and fault reruns cpu_s = 11081.3" in text
    lines = [line.split() for line in text.splitlines()]
    assert ["tests", "812.4"] in lines
    assert ["sign-off:", "spec", "check", "5400.5"] in lines
    assert ["sign-off:", "faults", "check", "1260.3"] in lines
    assert ["sign-off,", "whole", "7100.0"] in lines
    assert ["loop", "tt", "1510.5", "1010.0", "(wall_s)"] in lines
    assert ["loop", "ss_hot_wire_ff_0.3", "1820.0", "1300.0", "(loop_wall_s)"] in lines
    assert ["model", "tt", "2000.2", "610.0", "(model_wall_s)"] in lines
    assert ["refrx", "tt", "8.7"] in lines
    assert ["dco_band6_load", "model", "ff_cold", "1700.0", "560.0", "(model_wall_s)"] in lines


# PICKS

@pytest.mark.parametrize("lines", [("wall_s = 1010", "loop_wall_s = 900"), ("loop_wall_s = 900", "wall_s = 1010")])
def test_the_whole_wall_is_taken_before_the_bench_wall_in_both_orders(tmp_path, lines):
    log = tmp_path / "command.log"
    log.write_text("\n".join(("fit_wall_s = 120", *lines, "cpu_s = 1510.5")) + "\n")
    assert ci_report.read_log(log, "loop") == (1510.5, 1010.0, "wall_s")


@pytest.mark.parametrize("values", [(1510.5, 755.2), (755.2, 1510.5)])
def test_cpu_printed_twice_fails_in_both_orders(tmp_path, values):
    log = tmp_path / "command.log"
    log.write_text("".join(f"cpu_s = {value}\n" for value in values))
    with pytest.raises(ci_report.ReportError, match="second time"):
        ci_report.read_log(log, "loop")


def test_part_figures_are_not_cpu(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("fit_cpu_s = 400.0\ntx10_cpu_s = 300.0\nsettle_cpu_s = 700.5\nnoise_cpu_s = 250.0\ncpu_s = 1510.5\n")
    assert ci_report.read_log(log, "loop") == (1510.5, None, "")


# MISSING AND GARBLED INPUTS

def test_a_missing_report_fails(run):
    (run / "report.json").unlink()
    with pytest.raises(ci_report.ReportError, match="missing"):
        ci_report.collect(run, config())
    with pytest.raises(SystemExit) as stop:
        main(run)
    assert stop.value.code != 0


def test_a_garbled_report_fails(run):
    (run / "report.json").write_text('{"checks": {"spec": ')
    with pytest.raises(ci_report.ReportError, match="cannot read"):
        ci_report.collect(run, config())


@pytest.mark.parametrize("name", ["spec", "faults"])
def test_a_missing_check_fails(run, name):
    data = json.loads((run / "report.json").read_text())
    del data["checks"][name]
    (run / "report.json").write_text(json.dumps(data))
    with pytest.raises(ci_report.ReportError, match=f"no {name} check"):
        ci_report.collect(run, config())
    with pytest.raises(SystemExit) as stop:
        main(run)
    assert stop.value.code != 0


def test_a_check_without_seconds_fails(run):
    data = json.loads((run / "report.json").read_text())
    del data["checks"]["faults"]["seconds"]
    (run / "report.json").write_text(json.dumps(data))
    with pytest.raises(ci_report.ReportError, match="no seconds"):
        ci_report.collect(run, config())


@pytest.mark.parametrize("log", ["spec/refrx/ss_hot/command.log",
                                 "faults/dco_band6_load/run/spec/model/tt/command.log"])
def test_a_missing_log_fails(run, log):
    (run / log).unlink()
    assert ci_report.collect(run, config())["problems"] == [f"{run / log}: missing"]
    with pytest.raises(SystemExit) as stop:
        main(run)
    assert stop.value.code == 1


@pytest.mark.parametrize("line", ["cpu_s = 1820.0 s", "cpu_s = nan", "cpu_s =", "cpu_s: 1820", "cpu_s = -3.0",
                                  "cpu_s = 18.20.0"])
def test_a_garbled_cpu_line_fails(tmp_path, line):
    log = tmp_path / "command.log"
    log.write_text(f"fit_cpu_s = 500.0\n{line}\n")
    with pytest.raises(ci_report.ReportError, match="garbled cpu_s"):
        ci_report.read_log(log, "loop")


def test_a_garbled_log_in_a_run_fails_the_report(run, capsys):
    shutil.copy(CASES / "garbled_command.log", run / "spec/loop/ss_hot_wire_ff_0.3/command.log")
    with pytest.raises(SystemExit) as stop:
        main(run)
    assert stop.value.code == 1
    assert "garbled cpu_s line 'cpu_s = 1820.0 s'" in capsys.readouterr().err


def test_a_garbled_wall_line_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("model_wall_s = soon\ncpu_s = 2000.2\n")
    with pytest.raises(ci_report.ReportError, match="garbled model_wall_s"):
        ci_report.read_log(log, "model")


def test_a_bench_with_no_run_fails(run):
    shutil.rmtree(run / "spec/model")
    problems = ci_report.collect(run, config())["problems"]
    assert len(problems) == 1 and "no run of bench model" in problems[0]


def test_a_missing_fault_rerun_fails(run):
    shutil.rmtree(run / "faults/refrx_weak_output")
    problems = ci_report.collect(run, config())["problems"]
    assert len(problems) == 1 and "signoff did not fail fault refrx_weak_output" in problems[0]


# BENCHES THAT STOPPED

def test_only_unpassed_items_name_failed_benches():
    check = {"items": [
        {"name": "refrx_edge", "status": "pass",
         "text": "caught at ss_hot, where the command of bench refrx exited with 1"},
        {"name": "cold_start", "status": "error", "text": "at tt, the command of bench model had not finished"},
        {"name": "ta_gain", "status": "fail", "text": "30.8 % (at most 10) at ss_hot", "pending": "seeds"},
        {"name": "lock", "status": "fail", "text": "there is no [[bench]] named loop yet"}]}
    assert ci_report.failed_benches(check) == {"model"}


def test_a_log_without_cpu_fails_when_signoff_passed_the_bench(run):
    shutil.copy(CASES / "stopped_command.log", run / "spec/loop/ss_hot_wire_ff_0.3/command.log")
    problems = ci_report.collect(run, config())["problems"]
    assert len(problems) == 1 and "no cpu_s, and signoff did not fail bench loop" in problems[0]


def test_a_stopped_bench_that_signoff_failed_is_shown_and_not_counted(run, capsys):
    shutil.copy(CASES / "stopped_command.log", run / "spec/loop/ss_hot_wire_ff_0.3/command.log")
    add_item(run / "report.json", "spec", {
        "name": "lock_wire2x", "status": "error", "text": "1 of 1 runs gave no value: at ss_hot, the command of "
        "bench loop exited with 1: the settling run stopped; see build/signoff/pll/spec/loop/ss_hot/command.log"})
    collected = ci_report.collect(run, config())
    assert collected["problems"] == []
    assert ci_report.total(collected["spec"]) == (pytest.approx(5357.0 - 1820.0), 5, 1)
    main(run)
    lines = [line.split() for line in capsys.readouterr().out.splitlines()]
    assert ["loop", "ss_hot_wire_ff_0.3", "failed,", "no", "cpu_s"] in lines
    assert "3537.0 over 5 runs, 1 run without cpu_s not counted" in " ".join(" ".join(line) for line in lines)


def test_a_stopped_fault_rerun_that_signoff_failed_is_shown(run):
    shutil.copy(CASES / "stopped_command.log", run / "faults/dco_band6_load/run/spec/model/ff_cold/command.log")
    assert len(ci_report.collect(run, config())["problems"]) == 1
    add_item(run / "faults/dco_band6_load/run/report.json", "spec", {
        "name": "cold_start", "status": "error", "text": "1 of 3 runs gave no value: at ff_cold, the command of "
        "bench model had not finished after 90 minutes"})
    collected = ci_report.collect(run, config())
    assert collected["problems"] == []
    assert cpu_by_run(collected["faults"])[("dco_band6_load", "model", "ff_cold")] is None
    assert ci_report.total(collected["faults"]) == (pytest.approx(5724.3 - 1700.0), 5, 1)


def test_a_rerun_that_signoff_failed_to_start_is_shown(run):
    shutil.rmtree(run / "faults/refrx_weak_output")
    data = json.loads((run / "report.json").read_text())
    data["checks"]["faults"]["items"][1]["status"] = "fail"
    (run / "report.json").write_text(json.dumps(data))
    collected = ci_report.collect(run, config())
    assert collected["problems"] == []
    assert [run.state for run in collected["faults"] if run.owner == "refrx_weak_output"] == [ci_report.NOT_RERUN]
