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
