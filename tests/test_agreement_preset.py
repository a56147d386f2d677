import pytest

from benches import block_fits, loop, model_bench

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


# SETTLING RUN'S OSCILLATOR LAW

CURVED = dict(TABLE, curvature=2.0e9)


@pytest.mark.parametrize("band, code", [(127, 63), (113, 10), (87, 31.5), (50, 0)])
def test_law_is_the_model_dco(band, code):
    law = loop.oscillator_law(CURVED, band, 0.0)
    assert loop.law_hz(law, code) == pytest.approx(1 / block_fits.fit_period(CURVED, band, code),
                                                  rel=1e-12)


def test_law_of_a_known_table():
    law = loop.oscillator_law(TABLE, 127, 0.0)
    assert loop.law_hz(law, 63) == pytest.approx(1 / 197.024e-12, rel=1e-12)
    # band bits 0 and 1 cleared add 7.2 ps, and 13 fine units 1.248 ps
    law = loop.oscillator_law(TABLE, 124, 0.0)
    assert loop.law_hz(law, 50) == pytest.approx(1 / 205.472e-12, rel=1e-12)


def test_law_offset_adds_to_every_code():
    plain = loop.oscillator_law(CURVED, 113, 0.0)
    shifted = loop.oscillator_law(CURVED, 113, -1.5e6)
    for code in (0, 10, 40):
        assert loop.law_hz(shifted, code) - loop.law_hz(plain, code) == pytest.approx(-1.5e6, abs=1)


def test_law_code_and_lsb():
    law = loop.oscillator_law(TABLE, 127, 0.0)
    target = loop.law_hz(law, 41.37)
    assert loop.law_code(law, target) == pytest.approx(41.37, abs=0.006)
    # one fine unit is fine_s f^2
    code = loop.law_code(law, 5.0e9)
    assert loop.law_lsb_hz(law, code) == pytest.approx(2.4e6, rel=2e-3)
    # a lower offset asks for a higher code
    slow = loop.oscillator_law(TABLE, 127, -2.4e6)
    assert loop.law_code(slow, 5.0e9) == pytest.approx(code + 1, abs=0.02)
