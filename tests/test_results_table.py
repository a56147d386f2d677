import pytest

from doc import results_table

HEAD = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
NAMES = {"fine step": {"name": "fine_step", "max": 2}, "lock": {"name": "lock", "min": 1},
         "band": {"name": "bandwidth", "min": 5, "max": 15}}


def write(tmp_path, name, rows):
    path = tmp_path / name
    path.write_text(HEAD + "".join(f"| {row} |\n" for row in rows))
    return path


def merged(tmp_path, first, second):
    paths = [write(tmp_path, "a.md", first), write(tmp_path, "b.md", second)]
    return {line.split("|")[1].strip(): line for line in results_table.table(paths, NAMES).splitlines()[2:]}


def test_worst_of_an_upper_limit_in_both_orders(tmp_path):
    low = "fine step | at most 2 | 1.1 | ps | tt | 1.1 | 1.1 | met on the schematic"
    high = "fine step | at most 2 | 1.5 | ps | ss_hot | 1.5 | 1.5 | met on the schematic"
    assert "ss_hot" in merged(tmp_path, [low], [high])["fine_step"]
    assert "ss_hot" in merged(tmp_path, [high], [low])["fine_step"]


def test_worst_of_a_lower_limit_and_of_a_band(tmp_path):
    one = "lock | at least 1 | 1 |  | tt | 1 | 1 | met"
    zero = "lock | at least 1 | 0 |  | ff_cold | 0 | 0 | missed"
    assert "ff_cold" in merged(tmp_path, [one], [zero])["lock"]
    assert "ff_cold" in merged(tmp_path, [zero], [one])["lock"]
    edge = "band | at least 5, at most 15 | 14 | MHz | ff_cold | 14 | 14 | met"
    middle = "band | at least 5, at most 15 | 8 | MHz | tt | 8 | 8 | met"
    assert "ff_cold" in merged(tmp_path, [middle], [edge])["bandwidth"]
    assert "ff_cold" in merged(tmp_path, [edge], [middle])["bandwidth"]


def test_a_measured_entry_replaces_not_measured(tmp_path):
    empty = "lock | at least 1 |  |  |  |  |  | not measured"
    one = "lock | at least 1 | 1 |  | tt | 1 | 1 | met"
    assert "| met |" in merged(tmp_path, [empty], [one])["lock"]


def test_a_garbled_table_fails(tmp_path):
    path = tmp_path / "bad.md"
    path.write_text("| Row | Limit |\n|---|\n| lock | only two |\n")
    with pytest.raises(ValueError):
        results_table.table([path], NAMES)
    with pytest.raises(ValueError):
        results_table.table([write(tmp_path, "c.md", ["unknown | at most 1 | 1 |  | tt | 1 | 1 | met"])], NAMES)


def test_the_rst_table_holds_the_same_rows(tmp_path):
    path = write(tmp_path, "a.md", ["fine step | at most 2 | 1.5 | ps | ss_hot | 1.5 | 1.5 | met on the schematic"])
    text = results_table.rst_table([path], NAMES)
    assert text.startswith(".. list-table::")
    assert "   * - fine_step\n     - at most 2\n     - 1.5\n     - ps\n     - ss_hot" in text
    assert text.count("   * - ") == 1 + len(NAMES)


def test_missing_markers_fail(tmp_path):
    page = tmp_path / "page.rst"
    page.write_text("no markers here\n")
    with pytest.raises(SystemExit):
        results_table.replace_between(page, results_table.RST_BEGIN, results_table.RST_END, "x")
