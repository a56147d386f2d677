from pathlib import Path

import numpy as np
import pytest

from benches import model_bench
from doc import mode_changes

CASES = Path(__file__).resolve().parent / "cases" / "mode_changes"
EDGE_S = 1016000e-12
TARGET_HZ = 5.0e9


# TRANSIENT OF A KNOWN LOG

def test_transient_of_a_known_log():
    log = model_bench.read_log(CASES / "transient.log")
    figures = mode_changes.transient(log, EDGE_S, TARGET_HZ)
    # the 12 ps before the edge does not count, the -9 ps after it does
    assert figures["peak_ps"] == pytest.approx(9.0)
    # +1.5 MHz for 8 cycles: the 8-cycle mean is outside 1 MHz up to the third cycle after the edge
    assert figures["settle_ns"] == pytest.approx(12.0, abs=1e-6)
    assert figures["settled"] == 1
    assert figures["lock_dropped"] == 1
    assert figures["relock_cycles"] == 5
    assert figures["slips"] == 0


def test_settling_follows_the_tolerance():
    log = model_bench.read_log(CASES / "transient.log")
    wide = dict(log, period_ps=1e12 / (TARGET_HZ + (1e12 / log["period_ps"] - TARGET_HZ) / 2))
    narrow = dict(log, period_ps=1e12 / (TARGET_HZ + (1e12 / log["period_ps"] - TARGET_HZ) * 2))
    assert mode_changes.transient(wide, EDGE_S, TARGET_HZ)["settle_ns"] == pytest.approx(0.0)
    assert mode_changes.transient(narrow, EDGE_S, TARGET_HZ)["settle_ns"] == pytest.approx(24.0, abs=1e-6)


def test_unsettled_change_reports_the_rest_of_the_window():
    log = model_bench.read_log(CASES / "transient.log")
    figures = mode_changes.transient(log, EDGE_S, TARGET_HZ + 3e6)
    assert figures["settled"] == 0
    assert figures["settle_ns"] == pytest.approx((log["time_s"][-1] - EDGE_S) * 1e9)


def test_held_lock_and_a_lock_never_back():
    log = model_bench.read_log(CASES / "transient.log")
    held = dict(log, locked=np.ones_like(log["locked"]))
    assert mode_changes.transient(held, EDGE_S, TARGET_HZ)["lock_dropped"] == 0
    lost = dict(log, locked=np.where(np.arange(log["locked"].size) >= 20, 0.0, 1.0))
    figures = mode_changes.transient(lost, EDGE_S, TARGET_HZ)
    assert figures["lock_dropped"] == 1
    assert figures["relock_cycles"] is None


def test_edge_outside_the_window_fails():
    log = model_bench.read_log(CASES / "transient.log")
    with pytest.raises(mode_changes.BenchError):
        mode_changes.transient(log, 0.5e-6, TARGET_HZ)


# BAD LOGS

@pytest.mark.parametrize("name", ["missing.log", "transient_garbled.log", "transient_short_row.log"])
def test_bad_log_fails(name):
    with pytest.raises(model_bench.BenchError):
        model_bench.read_log(CASES / name)


# RATIO EDGE

def test_ratio_edge_is_the_first_cycle_on_the_new_modulus():
    part = {"time_s": np.arange(5) * 4e-9, "div_m": np.array([2, 2, 3, 3, 3])}
    assert mode_changes.ratio_edge(part, 22) == pytest.approx(8e-9)


@pytest.mark.parametrize("div_m", [[2, 2, 2, 2], [2, 1, 1, 1]])
def test_ratio_write_not_reaching_div_m_fails(div_m):
    part = {"time_s": np.arange(4) * 4e-9, "div_m": np.array(div_m)}
    with pytest.raises(mode_changes.BenchError):
        mode_changes.ratio_edge(part, 22)


# PROBE

def test_code_steps_of_a_known_probe():
    switches = mode_changes.mode_switches(mode_changes.read_probe(CASES / "probe.out"))
    assert [to_fallback for _, to_fallback, *_ in switches] == [True, False]
    time_s, _, code, extra, word, before = switches[0]
    assert time_s == pytest.approx(1016000e-12)
    assert before == pytest.approx(20929376 / 2 ** 20)
    assert code == pytest.approx(2352 / 2 ** 20)
    # each change equals the filter's own increment, so nothing is left over
    assert extra == 0.0
    assert word == pytest.approx(17 / 64)
    time_s, _, code, extra, word, _ = switches[1]
    assert time_s == pytest.approx(1056000e-12)
    assert code == pytest.approx(61440 / 2 ** 20)
    # a change of +61440 against an increment of -4704 leaves 66144
    assert extra == pytest.approx(66144 / 2 ** 20)
    assert word == pytest.approx(17 / 64)


@pytest.mark.parametrize("name", ["missing.out", "probe_garbled.out"])
def test_bad_probe_fails(name):
    with pytest.raises(mode_changes.BenchError):
        mode_changes.read_probe(CASES / name)


def test_switch_on_the_last_probe_line_fails():
    rows = mode_changes.read_probe(CASES / "probe.out")[:7]
    with pytest.raises(mode_changes.BenchError):
        mode_changes.mode_switches(rows)


# SCENARIO AND FIGURES

def test_scenario_changes_in_order():
    lines = mode_changes.scenario(25.0)
    writes = [line for line in lines if line.startswith("write")]
    assert writes[-6:] == ["write 1 22", "write 1 20", "write 1 18", "write 1 20", "write 0 3", "write 0 1"]
    assert lines.count("mark") == len(mode_changes.CHANGES) + 1
    assert any(line.startswith("count_error ") and float(line.split()[1]) > 0 for line in lines)


def test_measure_run_wants_every_mark():
    log = model_bench.read_log(CASES / "transient.log")
    rows = mode_changes.read_probe(CASES / "probe.out")
    with pytest.raises(mode_changes.BenchError):
        mode_changes.measure_run(log, [1e-6, 1.1e-6], rows)


def test_relock_line_only_after_a_drop():
    held = {"peak_ps": 1.0, "lock_dropped": 0, "relock_cycles": None}
    dropped = {"peak_ps": 1.0, "lock_dropped": 1, "relock_cycles": 12}
    lines = mode_changes.figure_lines("tt", {"ratio_20_22": held, "ratio_22_20": dropped})
    assert "tt_ratio_20_22_relock_cycles = none" not in lines
    assert "tt_ratio_22_20_relock_cycles = 12" in lines
    assert "tt_ratio_20_22_peak_ps = 1.00" in lines


def test_table_names_its_source_and_a_lock_drop():
    figures = {"peak_ps": 3.0, "held_peak_ps": 1.0, "delay_ns": 4.0, "settle_ns": 60.0, "settled": 0,
               "lock_dropped": 1, "relock_cycles": 40, "code_step_lsb": 0.002, "code_extra_lsb": 0.0,
               "word_step_lsb": 0.06, "code_lsb": 31.5}
    results = {name: dict(figures) for name, _, _ in mode_changes.CHANGES}
    text = mode_changes.rst({"tt": (Path("/runs/spec/model/tt"), results)}, "a test run", "make mode-changes")
    assert text.splitlines()[0].startswith(".. Generated by doc/mode_changes.py from /runs/spec/model/tt")
    assert "dropped, back after 40 cycles" in text
    assert "over 60" in text
    assert "0.0020 (0.0000)" in text


# TILE LOAD IN THE DCO FIT

def test_tile_load_found_only_with_buffer_and_cap():
    assert mode_changes.tile_load(CASES / "loaded") is True
    assert mode_changes.tile_load(CASES / "bare") is False


def test_tile_load_without_decks_fails():
    with pytest.raises(mode_changes.BenchError):
        mode_changes.tile_load(CASES)
