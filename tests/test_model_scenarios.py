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
