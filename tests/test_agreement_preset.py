import pytest

from benches import loop, model_bench

# a DCO table without curvature, so one fine unit is fine_s f^2 = 2.4 MHz at 5.0 GHz
TABLE = {"top_s": 197.024e-12, "band_s": [2.4e-12 * (1 << bit) for bit in range(7)],
         "fine_s": 0.096e-12, "curvature": 0.0}


def test_acquisition_preset_is_above_lock():
    # 24.682 + 2.5 / 2.4629 + 0.5 = 26.197
    assert loop.acquisition_preset(24.682, 2.4629e6) == 26


def test_acquisition_preset_from_a_whole_lock_code():
    # 10 + 1.25 + 0.5 rounds down; twice the 2.5 MHz would read 12, its sign turned round 9
    assert loop.acquisition_preset(10.0, 2.0e6) == 11


def test_manual_gain_of_a_known_table():
    fit = {"table": TABLE, "tdc": {"tau_ps": 8.8}}
    band = 127
    # 5 GHz * 1.1 ps / (4 ns * 2.4 MHz)
    assert model_bench.manual_gain(fit, band) == pytest.approx(0.572917, rel=1e-4)


def test_manual_gain_scales_with_the_step():
    fit = {"table": TABLE, "tdc": {"tau_ps": 17.6}}
    assert model_bench.manual_gain(fit, 127) == pytest.approx(2 * 0.572917, rel=1e-4)
