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
