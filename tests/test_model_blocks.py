import re
import subprocess
from pathlib import Path

import pytest

from model import parameters

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
NOMINAL = CASES / "model_params_nominal.txt"
MODELS = ["model_params.sv", "dco_model.sv", "divider_model.sv", "tdc_model.sv"]

# nominal band 98 at fine 31: cleared band bits 0, 2, 3 and 4, and 32 fine units off
PERIOD_98_31 = 94.0 + 3.5 + 14 + 28 + 56 + 32 * 0.14
TAU_C = 10.5
LOCK = 4 * TAU_C + 4.5 * TAU_C / 8


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model_blocks")
    sources = [str(ROOT / "model" / name) for name in MODELS] + [str(CASES / "model_blocks_top.sv")]
    subprocess.run(["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style",
                    "--top-module", "model_blocks_top", "-Mdir", str(folder), *sources],
                   check=True, capture_output=True)
    return folder / "Vmodel_blocks_top"


def run(binary, params=NOMINAL, **plusargs):
    arguments = [str(binary), f"+model_params={params}"]
    arguments += [f"+{key}={value}" for key, value in plusargs.items()]
    return subprocess.run(arguments, capture_output=True, text=True)


def figures(binary, **plusargs):
    result = run(binary, **plusargs)
    assert result.returncode == 0, result.stdout + result.stderr
    text = result.stdout
    period = float(re.search(r"^PERIOD (\S+)", text, re.M).group(1))
    feedback = [float(value) for value in re.search(r"^FB (\S+) (\S+)", text, re.M).groups()]
    coarse, fine, lock = re.search(r"^CODE (\d+) (\d+) (\S+)", text, re.M).groups()
    return {"period": period, "feedback": feedback, "coarse": int(coarse), "fine": int(fine),
            "lock": float(lock)}


# DCO

def test_period_from_switched_capacitance(binary):
    assert figures(binary)["period"] == pytest.approx(PERIOD_98_31, abs=1e-6)


def test_band_and_fine_move_the_right_way(binary):
    base = figures(binary)["period"]
    assert figures(binary, band=99)["period"] == pytest.approx(base - 3.5, abs=1e-6)
    assert figures(binary, fine=32)["period"] == pytest.approx(base - 0.14, abs=1e-6)


@pytest.mark.parametrize("temperature, factor", [(100, 1.03), (0, 0.99), (62.5, 1.015)])
def test_temperature_slope(binary, temperature, factor):
    period = figures(binary, temperature=temperature)["period"]
    assert period == pytest.approx(PERIOD_98_31 * factor, rel=1e-6)


def test_shared_temperature_points_are_stepped_over(binary, tmp_path):
    # 5.0 GHz lies a third of the way from the shared 4.5 GHz point to 6 GHz
    values = dict(parameters.NOMINAL, dco_temperature_ghz=[4.0, 4.5, 4.5, 4.5, 6.0],
                  dco_hot_ratio=[1.01, 1.02, 1.02, 1.02, 1.05])
    path = tmp_path / "shared.txt"
    parameters.write(path, values, "nominal with three ratios on one band")
    result = run(binary, params=path, temperature=100)
    assert result.returncode == 0, result.stdout + result.stderr
    period = float(re.search(r"^PERIOD (\S+)", result.stdout, re.M).group(1))
    assert period == pytest.approx(PERIOD_98_31 * 1.03, rel=1e-4)


def test_falling_temperature_points_stop_the_model(binary, tmp_path):
    values = dict(parameters.NOMINAL, dco_temperature_ghz=[4.0, 4.5, 4.4, 5.5, 6.0])
    path = tmp_path / "falling.txt"
    parameters.write(path, values, "nominal with a falling point")
    result = run(binary, params=path)
    assert "must not fall" in result.stdout + result.stderr


def test_period_grows_with_the_square_of_the_load(binary, tmp_path):
    values = dict(parameters.NOMINAL, dco_curvature_per_ps=2e-4)
    path = tmp_path / "curved.txt"
    parameters.write(path, values, "nominal with curvature")
    load = PERIOD_98_31 - 94.0
    result = run(binary, params=path)
    period = float(re.search(r"^PERIOD (\S+)", result.stdout, re.M).group(1))
    assert period == pytest.approx(94.0 + load + 2e-4 * load ** 2, abs=1e-6)


def read_table(tmp_path, first, periods, lsbs=None, units=31):
    lsbs = [0.14] * len(periods) if lsbs is None else lsbs
    values = dict(parameters.NOMINAL, dco_read_first_band=first, dco_read_count=len(periods),
                  dco_read_fine_units=units, dco_read_period_ps=periods, dco_read_lsb_ps=lsbs)
    path = tmp_path / "read.txt"
    parameters.write(path, values, "nominal with bands read on transistors")
    return path


def test_read_band_keeps_its_period_and_moves_by_its_own_lsb(binary, tmp_path):
    # band 98 read 1.02 ps slower than the law at 31 units, with an LSB of 0.2 ps against the law's 0.14
    path = read_table(tmp_path, 97, [PERIOD_98_31 + 3.5, PERIOD_98_31 + 1.02], [0.14, 0.2])
    assert figures(binary, params=path)["period"] == pytest.approx(PERIOD_98_31 + 1.02, abs=1e-6)
    assert figures(binary, params=path, fine=40)["period"] == pytest.approx(
        PERIOD_98_31 + 1.02 - 9 * 0.2, abs=1e-6)
    assert figures(binary, params=path, fine=20)["period"] == pytest.approx(
        PERIOD_98_31 + 1.02 + 11 * 0.2, abs=1e-6)
    assert figures(binary, params=path, band=97)["period"] == pytest.approx(PERIOD_98_31 + 3.5, abs=1e-6)


def test_band_outside_the_read_table_follows_the_law(binary, tmp_path):
    path = read_table(tmp_path, 97, [PERIOD_98_31 + 3.5 - 2.0, PERIOD_98_31 + 1.02], [0.3, 0.3])
    assert figures(binary, params=path, band=99)["period"] == pytest.approx(PERIOD_98_31 - 3.5, abs=1e-6)
    assert figures(binary, params=path, band=96, fine=40)["period"] == pytest.approx(
        PERIOD_98_31 + 7.0 - 9 * 0.14, abs=1e-6)


def test_read_units_set_where_the_read_holds(binary, tmp_path):
    # read at 62 units: the period at 31 units is the read plus 31 of its LSBs
    path = read_table(tmp_path, 98, [200.0], [0.1], units=62)
    assert figures(binary, params=path)["period"] == pytest.approx(203.1, abs=1e-6)


@pytest.mark.parametrize("first, count", [(127, 2), (-1, 1)])
def test_read_table_beyond_the_bank_stops_the_model(binary, tmp_path, first, count):
    result = run(binary, params=read_table(tmp_path, first, [200.0] * count))
    assert result.returncode != 0
    assert "outside the bank" in result.stdout + result.stderr


@pytest.mark.parametrize("period, lsb", [(0.0, 0.14), (200.0, 0.0)])
def test_read_period_or_lsb_that_is_not_positive_stops_the_model(binary, tmp_path, period, lsb):
    result = run(binary, params=read_table(tmp_path, 98, [period], [lsb]))
    assert result.returncode != 0
    assert "must be positive" in result.stdout + result.stderr


# DIVIDER

@pytest.mark.parametrize("div_m, ratio", [(0, 16), (2, 20), (4, 24)])
def test_divider_counts_the_ratio(binary, div_m, ratio):
    feedback = figures(binary, div_m=div_m)["feedback"]
    assert feedback == pytest.approx([ratio * PERIOD_98_31] * 2, abs=1e-3)


def test_divider_step_counts_from_the_next_edge(binary):
    # launched just after edge 3, a new div_m leaves the count from edge 3 alone
    feedback = figures(binary, div_m=2, div_m_next=4)["feedback"]
    assert feedback == pytest.approx([20 * PERIOD_98_31, 24 * PERIOD_98_31], abs=1e-3)


# TDC

def test_lock_offset_reads_code_zero(binary):
    result = figures(binary, offset=LOCK)
    assert (result["coarse"], result["fine"]) == (4, 5)
    assert result["lock"] == pytest.approx(LOCK)


def test_one_fine_step_late(binary):
    result = figures(binary, offset=LOCK + TAU_C / 8)
    assert (result["coarse"], result["fine"]) == (4, 6)


def test_one_coarse_step_early(binary):
    result = figures(binary, offset=LOCK - TAU_C)
    assert (result["coarse"], result["fine"]) == (3, 5)


@pytest.mark.parametrize("offset, code", [(-20.0, (0, 0)), (200.0, (8, 10))])
def test_saturation(binary, offset, code):
    result = figures(binary, offset=offset)
    assert (result["coarse"], result["fine"]) == code


def test_fallback_is_coarse_only(binary):
    result = figures(binary, offset=LOCK, ta_en=0)
    assert (result["coarse"], result["fine"]) == (4, 0)


def test_tau_c_follows_temperature(binary):
    # tau_c is 15% longer at 100 C, so the lock offset moves by as much
    result = figures(binary, offset=LOCK * 1.15, temperature=100)
    assert result["lock"] == pytest.approx(LOCK * 1.15)
    assert (result["coarse"], result["fine"]) == (4, 5)


def redundant_table(path, last_fine):
    """Nominal parameters whose last segment, the top eighth of the bin, reads last_fine."""
    segments = list(parameters.NOMINAL["tdc_segments"])
    segments[-1] = last_fine
    values = dict(parameters.NOMINAL, tdc_segments=segments)
    parameters.write(path, values, "nominal with a redundant top segment")
    return path


@pytest.mark.parametrize("last_fine", [0, 10])
def test_fine_counts_reach_both_ends_of_the_line(binary, tmp_path, last_fine):
    params = redundant_table(tmp_path / "ends.txt", last_fine)
    result = run(binary, params=params, offset=4 * TAU_C + 7.5 * TAU_C / 8)
    assert result.returncode == 0, result.stdout + result.stderr
    assert re.search(r"^CODE (\d+) (\d+)", result.stdout, re.M).groups() == ("4", str(last_fine))


@pytest.mark.parametrize("last_fine", [-1, 11])
def test_fine_count_beyond_the_line_stops_the_model(binary, tmp_path, last_fine):
    result = run(binary, params=redundant_table(tmp_path / "beyond.txt", last_fine))
    assert result.returncode != 0
    assert "beyond the line" in result.stdout + result.stderr


def test_saturation_fine_count_beyond_the_line_stops_the_model(binary, tmp_path):
    path = tmp_path / "saturation.txt"
    values = dict(parameters.NOMINAL, tdc_saturation_fine=[1, 11])
    parameters.write(path, values, "nominal with fine 11 when high")
    result = run(binary, params=path)
    assert result.returncode != 0
    assert "beyond the line" in result.stdout + result.stderr


# PARAMETER FILES

@pytest.mark.parametrize("name", ["model_params_short.txt", "model_params_garbled.txt",
                                  "model_params_missing_entry.txt"])
def test_bad_parameter_file_stops_the_model(binary, name):
    result = run(binary, params=CASES / name)
    assert result.returncode != 0
    assert "model_params" in result.stdout + result.stderr


def test_missing_parameter_file_stops_the_model(binary, tmp_path):
    result = run(binary, params=tmp_path / "absent.txt")
    assert result.returncode != 0
    assert "cannot open" in result.stdout + result.stderr


def test_no_parameter_plusarg_stops_the_model(binary):
    result = subprocess.run([str(binary)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "no +model_params" in result.stdout + result.stderr
