import pytest

from benches import spice

DIVIDER = """* resistor divider
V1 in 0 1.0
R1 in out 3k
R2 out 0 1k
.tran 1n 10n
.meas tran ratio find v(out) at=5n
.end
"""


def test_fill_replaces_every_field(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "DECKS", tmp_path)
    (tmp_path / "deck.sp").write_text("* t\n.include %HEADER%\n.tran 1p %STOP%\n")
    text = spice.fill("deck.sp", header="h.sp", stop="2n")
    assert ".include h.sp" in text and ".tran 1p 2n" in text


def test_fill_fails_on_a_field_left_over(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "DECKS", tmp_path)
    (tmp_path / "deck.sp").write_text("* t\n.include %HEADER%\n.tran 1p %STOP%\n")
    with pytest.raises(spice.BenchError, match="STOP"):
        spice.fill("deck.sp", header="h.sp")


def test_missing_kit_fails(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nonexistent/nokit")
    with pytest.raises(spice.BenchError):
        spice.osdi_path()
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(spice.BenchError):
        spice.osdi_path()


def test_run_and_measure(tmp_path):
    cpu = spice.run(tmp_path, "divider", DIVIDER)
    assert cpu >= 0
    assert spice.measures(tmp_path, "divider", ["ratio"])["ratio"] == pytest.approx(0.25, rel=1e-6)


def test_missing_measure_fails(tmp_path):
    spice.run(tmp_path, "divider", DIVIDER)
    with pytest.raises(spice.BenchError, match="missing"):
        spice.measures(tmp_path, "divider", ["gain"])


def test_failed_run_raises(tmp_path):
    broken = DIVIDER.replace("R2 out 0 1k", "R2 out 0 1k\nX1 out 0 nosuchcell")
    with pytest.raises(spice.BenchError):
        spice.run(tmp_path, "broken", broken)


def test_supply_from_header(tmp_path):
    header = tmp_path / "header.sp"
    header.write_text(".param vdd=0.665 rscale=1.15\n")
    assert spice.supply(header) == pytest.approx(0.665)
    header.write_text(".param rscale=1.15\n")
    with pytest.raises(spice.BenchError):
        spice.supply(header)


def test_run_all_one_at_a_time_and_in_order(tmp_path):
    jobs = []
    for index in range(3):
        folder = tmp_path / f"run{index}"
        spice.write_deck(folder, "divider", DIVIDER.replace("R1 in out 3k", f"R1 in out {index + 1}k"))
        jobs.append((folder, "divider"))
    cpu = spice.run_all(jobs, width=1)
    assert len(cpu) == 3
    ratios = [spice.measures(folder, name, ["ratio"])["ratio"] for folder, name in jobs]
    assert ratios == pytest.approx([1 / 2, 1 / 3, 1 / 4], rel=1e-6)
