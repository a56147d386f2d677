import numpy as np
import pytest

from benches import model_bench


def measured(*args):
    return {"cold_locked": 1}


def never_locked(*args):
    raise model_bench.NotLocked("transfer: the model never locked")


def broken(*args):
    raise model_bench.BenchError("model run ramp failed")


def test_unlocked_group_is_unmeasured_and_a_failed_run_is_a_failure(monkeypatch, capsys):
    monkeypatch.setattr(model_bench, "GROUPS", (measured, never_locked, broken))
    figures, failures = model_bench.run_scenarios(None, None, None, None, None)
    assert figures == {"cold_locked": 1}
    assert failures == ["broken: model run ramp failed"]
    assert "never_locked not measured" in capsys.readouterr().out


def test_groups_in_the_other_order(monkeypatch, capsys):
    monkeypatch.setattr(model_bench, "GROUPS", (broken, never_locked, measured))
    figures, failures = model_bench.run_scenarios(None, None, None, None, None)
    assert figures == {"cold_locked": 1}
    assert len(failures) == 1 and failures[0].startswith("broken")


def fake_run(monkeypatch, marks, locked_at):
    monkeypatch.setattr(model_bench, "run_model", lambda *args: {"log": True})
    monkeypatch.setattr(model_bench, "read_marks", lambda folder, name: marks)
    monkeypatch.setattr(model_bench, "lock_start", lambda log: locked_at)


def test_marked_run_returns_log_and_marks(monkeypatch):
    fake_run(monkeypatch, [1e-6, 2e-6], 5e-7)
    log, marks = model_bench.marked_run(None, None, "hold", None, [], 2, "with a 4 MHz LSB")
    assert log == {"log": True} and marks == [1e-6, 2e-6]


def test_marked_run_with_a_mark_missing_fails(monkeypatch):
    fake_run(monkeypatch, [1e-6], 5e-7)
    with pytest.raises(model_bench.BenchError, match="1 marks, 2 expected"):
        model_bench.marked_run(None, None, "hold", None, [], 2, "with a 4 MHz LSB")


def test_marked_run_that_never_locks_is_unmeasured(monkeypatch):
    fake_run(monkeypatch, [1e-6, 2e-6, 3e-6, 4e-6, 5e-6], None)
    with pytest.raises(model_bench.NotLocked, match="ramp run: the model never locked at 0 C"):
        model_bench.marked_run(None, None, "ramp", None, [], 5, "at 0 C")


# RAMPS AT EVERY RATIO

def ramp_log(bands, errors, locked):
    count = len(bands)
    return {"time_s": np.arange(count) * 4e-9, "band": np.array(bands, dtype=float),
            "error_ps": np.array(errors, dtype=float), "locked": np.array(locked, dtype=float)}


READS = {"first": 40, "fine": 31, "periods": [200e-12] * 10, "lsb_s": [0.1e-12] * 10}


def test_ramp_result_counts_drops_switches_and_the_largest_error():
    log = ramp_log([44, 44, 45, 45, 46, 46, 45, 44], [1, -3, 12.5, 2, -14, 3, 1, 0], [1, 1, 1, 0, 1, 1, 1, 1])
    drops, worst, switches = model_bench.ramp_result(log, ((0.0, 16e-9), (16e-9, 40e-9)), {"band_reads": READS})
    assert (drops, worst, switches) == (1, 14.0, [1, 2])


def test_ramp_into_a_band_that_was_not_read_fails():
    log = ramp_log([48, 49, 50, 50], [0, 1, 2, 0], [1, 1, 1, 1])
    with pytest.raises(model_bench.BenchError, match=r"bands \[50\]"):
        model_bench.ramp_result(log, ((0.0, 16e-9),), {"band_reads": READS})


def test_ramp_part_without_cycles_fails():
    log = ramp_log([44, 44], [0, 0], [1, 1])
    with pytest.raises(model_bench.BenchError, match="holds 0 cycles"):
        model_bench.ramp_result(log, ((1e-6, 2e-6),), {"band_reads": READS})


def ratio_figures(phases, drops):
    names = ["ramp"] + [f"ramp{ratio}" for ratio in model_bench.RAMP_RATIOS]
    figures = {}
    for name, phase, drop in zip(names, phases, drops):
        figures[f"{name}_phase_error_ps"] = f"{phase:.3f}"
        figures[f"{name}_lock_drops"] = drop
    return figures


@pytest.mark.parametrize("order", [1, -1])
def test_every_ratio_takes_the_worst_phase_and_every_drop(order):
    phases = [12.9, 39.0, 8.1, 15.5, 11.0][::order]
    drops = [0, 2, 0, 1, 0][::order]
    assert model_bench.every_ratio(ratio_figures(phases, drops)) == {
        "ramp_phase_every_ratio_ps": "39.000", "ramp_lock_drops_every_ratio": 3}


def test_every_ratio_with_a_ratio_missing_gives_nothing():
    figures = ratio_figures([12.9, 8.0, 8.1, 15.5, 11.0], [0] * 5)
    del figures["ramp22_phase_error_ps"]
    assert model_bench.every_ratio(figures) == {}
