import pytest

from doc import datasheet_figures


def test_figures_of_a_log(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("fit_band = 87\nnot a figure\nratio = 1 2 3\ncpu_s = 1234.5\nbad = nan\n")
    assert datasheet_figures.read_figures(log) == {"fit_band": 87.0, "cpu_s": 1234.5}


def test_numbers_keep_integers_and_round_the_rest():
    assert datasheet_figures.number(87.0) == "87"
    assert datasheet_figures.number(7.789) == "7.79"
    assert datasheet_figures.number(1234.5) == "1234"
    assert datasheet_figures.number(None) == "not printed"


def test_an_empty_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr("sys.argv", ["datasheet_figures.py", str(tmp_path)])
    with pytest.raises(SystemExit):
        datasheet_figures.main()


def test_a_part_is_a_figure_or_the_difference_of_two():
    figures = {"cpu_s": 900.0, "tdc_cpu_s": 700.0}
    assert datasheet_figures.part(figures, "tdc_cpu_s") == 700.0
    assert datasheet_figures.part(figures, ("cpu_s", "tdc_cpu_s")) == 200.0
    assert datasheet_figures.part(figures, ("cpu_s", "settle_cpu_s")) is None


def test_fault_reruns_are_read_beside_the_spec_folder(tmp_path):
    spec = tmp_path / "spec"
    (spec / "dco" / "tt").mkdir(parents=True)
    for corner, cpu in (("tt", 800.0), ("ff_cold", 950.5)):
        folder = tmp_path / "faults" / "dco_band6_load" / "run" / "spec" / "model" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(f"cold_locked = 1\ncpu_s = {cpu}\n")
    runs = datasheet_figures.fault_runs(spec)
    assert runs == {"dco_band6_load": {"model/ff_cold": 950.5, "model/tt": 800.0}}


def test_a_fault_run_without_cpu_fails(tmp_path, monkeypatch):
    spec = tmp_path / "spec"
    (spec / "dco" / "tt").mkdir(parents=True)
    (spec / "dco" / "tt" / "command.log").write_text("cpu_s = 10\n")
    folder = tmp_path / "faults" / "ratio_odd" / "run" / "spec" / "logic" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("failures = 6\n")
    monkeypatch.setattr("sys.argv", ["datasheet_figures.py", str(spec)])
    with pytest.raises(SystemExit):
        datasheet_figures.main()
