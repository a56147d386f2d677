import shutil
from pathlib import Path

import pytest

from doc import crossings_table

CASES = Path(__file__).resolve().parent / "cases"
CONFIG = CASES / "crossings_config" / "signoff" / "pll.toml"
NAMES = ("crossings_ss_cold", "crossings_ff_hot")
SS_FOLDER = "ss_hot_temp_0.0_wire_ff_0.15"


def copy_cases(tmp_path, names=NAMES):
    for name in names:
        shutil.copytree(CASES / name, tmp_path / name)
        shutil.copy(CASES / f"{name}.log", tmp_path / f"{name}.log")
    return [str(tmp_path / name) for name in names]


def run(tmp_path, cases):
    output = tmp_path / "crossings.rst"
    code = crossings_table.main([*cases, "--config", str(CONFIG), "--commit", "0123456789abcdef",
                                "--output", str(output)])
    return code, output.read_text() if output.exists() else None


def row_cells(text, name):
    """The list-table cells of one row, after its name."""
    lines = text.splitlines()
    start = lines.index(f"   * - ``{name}``")
    cells = []
    for line in lines[start + 1:]:
        if not line.startswith("     - "):
            break
        cells.append(line[len("     - "):])
    return cells


# VERDICTS

def test_known_misses_and_excess(tmp_path):
    code, text = run(tmp_path, copy_cases(tmp_path))
    assert code == 1
    assert row_cells(text, "refrx_delay")[2:] == ["45.2 missed", "18 met"]
    assert row_cells(text, "dco_high")[2:] == ["5.5 missed", "11 met"]
    assert row_cells(text, "dco_overlap")[2:] == ["3 met", "0 missed"]
    assert row_cells(text, "fine_step")[2:] == ["1.8 met", "1.2 met"]
    assert ("``refrx_delay`` at ``crossings_ss_cold``: 45.2 ps against at most 40 ps, 5.2 ps past the limit. "
            "The row is pending at the CI corners.") in text
    assert "``dco_high`` at ``crossings_ss_cold``: 5.5 GHz against at least 6 GHz, 0.5 GHz past the limit.\n" in text
    assert "``dco_overlap`` at ``crossings_ff_hot``: 0 LSB against at least 1 LSB, 1 LSB past the limit." in text


def test_rows_of_other_conditions_and_benches_are_left_out(tmp_path):
    code, text = run(tmp_path, copy_cases(tmp_path))
    assert "* - ``dco_low_wire2x``" not in text
    assert "``dco_low_wire2x`` (wire_ff = 0.3, corners ff_cold)" in text
    assert "lock_typical" not in text


def test_row_of_one_corner_is_judged_only_there(tmp_path):
    cases = copy_cases(tmp_path)
    header = tmp_path / NAMES[1] / "spec" / "dco" / "ff_cold_temp_100.0_vdd_0.665_wire_ff_0.15" / "header.spice"
    header.write_text(header.read_text().replace("wire_ff=0.15", "wire_ff=0.3"))
    for bench in ("refrx", "tdc"):
        other = header.parent.parent.parent / bench / header.parent.name / "header.spice"
        other.write_text(header.read_text())
    summary = tmp_path / f"{NAMES[1]}.log"
    summary.write_text(summary.read_text().replace("wire_ff=0.15", "wire_ff=0.3"))
    code, text = run(tmp_path, cases)
    assert row_cells(text, "dco_low_wire2x")[2:] == ["not held here", "3.1 met (stretch)"]


def test_conditions_come_from_the_header(tmp_path):
    code, text = run(tmp_path, copy_cases(tmp_path))
    assert "ss, 0.665 V, 0 C, R x1.15, C x1.15, wire 0.15 fF" in text
    assert "ff, 0.665 V, 100 C, R x0.85, C x0.85, wire 0.15 fF" in text
    assert row_cells(text, "crossings_ss_cold")[1:] == ["ss, 0.665 V, 0 C, R x1.15, C x1.15, wire 0.15 fF",
                                                         "12.5", "251", "2480"]


def test_spread_is_fastest_over_slowest_in_either_order(tmp_path):
    cases = copy_cases(tmp_path)
    for order in (cases, cases[::-1]):
        code, text = run(tmp_path, order)
        assert "2 at the top code (``crossings_ff_hot`` over ``crossings_ss_cold``)" in text
        assert "1.29 at the bottom code (``crossings_ff_hot`` over ``crossings_ss_cold``)" in text


def test_all_met_exits_zero(tmp_path):
    cases = copy_cases(tmp_path, NAMES[:1])
    refrx = tmp_path / NAMES[0] / "spec" / "refrx" / SS_FOLDER / "command.log"
    refrx.write_text(refrx.read_text().replace("45.2", "38.0"))
    dco = tmp_path / NAMES[0] / "spec" / "dco" / SS_FOLDER / "command.log"
    dco.write_text(dco.read_text().replace("fmax_ghz = 5.5", "fmax_ghz = 6.5"))
    code, text = run(tmp_path, cases)
    assert code == 0
    assert "Every row is met at every crossing." in text


# FAILED RUNS

def test_failed_run_is_reported_not_dropped(tmp_path):
    cases = copy_cases(tmp_path)
    log = tmp_path / NAMES[0] / "spec" / "tdc" / SS_FOLDER / "command.log"
    log.write_text("tau_c_ps = 14.2\ntdc bench failed: ref_clk has 3 rise edges after 20 source edges\n")
    summary = tmp_path / f"{NAMES[0]}.log"
    lines = [line if not line.startswith("tdc ") else
             "tdc ss_hot temp=0.0 wire_ff=0.15: the command of bench tdc exited with 1: tdc bench failed"
             for line in summary.read_text().splitlines()]
    summary.write_text("\n".join(lines) + "\n")
    code, text = run(tmp_path, cases)
    assert code == 1
    assert row_cells(text, "fine_step")[2:] == ["run failed", "1.2 met"]
    assert "The tdc bench failed at ``crossings_ss_cold``: the command of bench tdc exited with 1" in text
    assert "``tdc bench failed: ref_clk has 3 rise edges after 20 source edges``" in text


# BROKEN INPUTS

def test_missing_case_folder_fails(tmp_path):
    cases = copy_cases(tmp_path)
    code, text = run(tmp_path, cases + [str(tmp_path / "crossings_nowhere")])
    assert code == 2 and text is None


def test_missing_figure_fails(tmp_path):
    cases = copy_cases(tmp_path)
    log = tmp_path / NAMES[1] / "spec" / "dco" / "ff_cold_temp_100.0_vdd_0.665_wire_ff_0.15" / "command.log"
    log.write_text("".join(line + "\n" for line in log.read_text().splitlines() if not line.startswith("fmax_ghz")))
    with pytest.raises(crossings_table.TableError, match="no figure fmax_ghz"):
        crossings_table.build([crossings_table.read_case(case) for case in cases],
                              crossings_table.read_rows(CONFIG), "0123")
    assert run(tmp_path, cases) == (2, None)


@pytest.mark.parametrize("line", ["fine_step_ps = nan", "fine_step_ps 1.8", "Warning: step too small"])
def test_unparsed_line_fails(tmp_path, line):
    cases = copy_cases(tmp_path)
    log = tmp_path / NAMES[0] / "spec" / "tdc" / SS_FOLDER / "command.log"
    log.write_text(log.read_text() + line + "\n")
    with pytest.raises(crossings_table.TableError, match="unparsed line"):
        crossings_table.read_case(cases[0])
    assert run(tmp_path, cases) == (2, None)


def test_missing_cpu_fails(tmp_path):
    cases = copy_cases(tmp_path, NAMES[:1])
    log = tmp_path / NAMES[0] / "spec" / "refrx" / SS_FOLDER / "command.log"
    log.write_text(log.read_text().replace("cpu_s = 12.5\n", ""))
    with pytest.raises(crossings_table.TableError, match="no cpu_s"):
        crossings_table.read_case(cases[0])


def test_missing_sim_log_or_its_line_fails(tmp_path):
    cases = copy_cases(tmp_path, NAMES[:1])
    summary = tmp_path / f"{NAMES[0]}.log"
    summary.write_text("".join(line + "\n" for line in summary.read_text().splitlines() if not line.startswith("dco ")))
    with pytest.raises(crossings_table.TableError, match="no line for dco"):
        crossings_table.read_case(cases[0])
    summary.unlink()
    with pytest.raises(crossings_table.TableError, match="missing"):
        crossings_table.read_case(cases[0])


def test_missing_bench_or_second_run_folder_fails(tmp_path):
    cases = copy_cases(tmp_path, NAMES[:1])
    shutil.copytree(tmp_path / NAMES[0] / "spec" / "tdc" / SS_FOLDER,
                    tmp_path / NAMES[0] / "spec" / "tdc" / "ss_hot_temp_0.0_wire_ff_0.3")
    with pytest.raises(crossings_table.TableError, match="2 run folders"):
        crossings_table.read_case(cases[0])
    shutil.rmtree(tmp_path / NAMES[0] / "spec" / "tdc")
    with pytest.raises(crossings_table.TableError, match="tdc: missing"):
        crossings_table.read_case(cases[0])


def test_garbled_header_fails(tmp_path):
    cases = copy_cases(tmp_path, NAMES[:1])
    header = tmp_path / NAMES[0] / "spec" / "dco" / SS_FOLDER / "header.spice"
    header.write_text(header.read_text().replace(".temp 0.0", ".temp cold"))
    with pytest.raises(crossings_table.TableError, match="no temp"):
        crossings_table.read_case(cases[0])
