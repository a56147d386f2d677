from pathlib import Path

import numpy as np
import pytest

from benches import block_fits, model_bench
from model import parameters

NOMINAL = Path(__file__).parent / "cases" / "model_params_nominal.txt"


def sigma_delta(words):
    """Codes of a first-order sigma-delta on Q6.6 words, each applied one cycle after its word."""
    accumulator, codes = 0, [0]
    for word in words[:-1]:
        total = accumulator + (word & 63)
        codes.append((word >> 6) + (total >> 6))
        accumulator = total & 63
    return np.array(words), np.array(codes)


# DITHER AVERAGE

def test_dither_of_a_constant_fraction_averages_exactly():
    words, codes = sigma_delta([31 * 64 + 37] * 641)
    assert model_bench.dither_error_lsb(words, codes) == 0.0


def test_dither_of_a_moving_word_is_within_its_bound():
    words = 31 * 64 + np.random.default_rng(5).integers(-96, 96, 641)
    error = model_bench.dither_error_lsb(*sigma_delta([int(word) for word in words]))
    assert 0 < error < 1 / 64


def test_dither_of_a_ramp_needs_the_one_cycle_offset():
    words = [64 * (10 + index) for index in range(129)]
    assert model_bench.dither_error_lsb(*sigma_delta(words)) == 0.0
    # the code paired with its own cycle's word reads one LSB high or low
    assert model_bench.dither_error_lsb(np.array(words), np.array(words) // 64) == pytest.approx(1.0)


def test_dither_catches_a_doubled_fraction():
    words, codes = sigma_delta([20 * 64 + 16] * 129)
    doubled = np.array(words) + 16
    assert model_bench.dither_error_lsb(doubled, codes) == pytest.approx(0.25, abs=1 / 64)


@pytest.mark.parametrize("order", [(0.125, 0.375), (0.375, 0.125)])
def test_dither_takes_the_worst_window(order):
    words = np.full(129, 20 * 64)
    codes = np.full(129, 20.0)
    codes[1:65] += order[0]
    codes[65:129] += order[1]
    assert model_bench.dither_error_lsb(words, codes) == pytest.approx(0.375)


@pytest.mark.parametrize("words, codes", [
    (np.zeros(129), np.zeros(128)),
    (np.zeros(64), np.zeros(64)),
    (np.full(129, np.nan), np.zeros(129)),
])
def test_dither_rejects_bad_input(words, codes):
    with pytest.raises(model_bench.BenchError):
        model_bench.dither_error_lsb(words, codes)


# HOLD PARAMETERS

def test_hold_parameters_give_a_4_mhz_lsb(tmp_path):
    values = parameters.read(NOMINAL)
    table = block_fits.table_from_parameters(values)
    fit = {"table": table, "band5": block_fits.band_for(table, 5e9)}
    path, scale = model_bench.hold_parameters(tmp_path, NOMINAL, fit)
    scaled = parameters.read(path)
    table["fine_s"] = scaled["dco_fine_step_ps"] * 1e-12
    assert block_fits.lsb_hz(table, fit["band5"], 5e9) == pytest.approx(4e6, rel=0.02)
    assert scaled["dco_band_step_ps"] == values["dco_band_step_ps"]
    assert scale == pytest.approx(scaled["dco_fine_step_ps"] / values["dco_fine_step_ps"])
