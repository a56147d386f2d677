import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import oscillator_noise as osc  # noqa: E402

PERIOD = 200e-12
Q_MAX = 1e-13
PHASES = np.arange(40) / 40
SINE = np.sin(2 * np.pi * PHASES)


# ISF FROM KICKS

def test_kick_gives_known_isf():
    # 1 fC against 100 fC moves the phase by Gamma / 100; the edge comes early for Gamma > 0
    shift = -0.5 * 0.01 * PERIOD / (2 * np.pi)
    gamma = osc.isf_from_kicks([shift, -shift], [1e-15, 1e-15], PERIOD, Q_MAX)
    assert gamma == pytest.approx([0.5, -0.5], rel=1e-9)


def test_kick_charge_and_sign_matter():
    shift = -0.5 * 0.01 * PERIOD / (2 * np.pi)
    assert osc.isf_from_kicks([shift], [2e-15], PERIOD, Q_MAX)[0] == pytest.approx(0.25, rel=1e-9)
    assert osc.isf_from_kicks([shift], [-1e-15], PERIOD, Q_MAX)[0] == pytest.approx(-0.5, rel=1e-9)


@pytest.mark.parametrize("shifts, charges, period, q_max", [
    ([1e-15], [1e-15, 1e-15], PERIOD, Q_MAX),
    ([float("nan")], [1e-15], PERIOD, Q_MAX),
    ([1e-15], [0.0], PERIOD, Q_MAX),
    ([], [], PERIOD, Q_MAX),
    ([1e-15], [1e-15], -PERIOD, Q_MAX),
    ([1e-15], [1e-15], PERIOD, "garbled"),
    (["x"], [1e-15], PERIOD, Q_MAX),
])
def test_kick_inputs_that_must_fail(shifts, charges, period, q_max):
    with pytest.raises(osc.NoiseError):
        osc.isf_from_kicks(shifts, charges, period, q_max)


# ISF FIGURES

def test_sine_isf_rms_and_dc():
    assert osc.isf_rms(PHASES, SINE) == pytest.approx(1 / math.sqrt(2), rel=0.01)
    assert osc.isf_dc(PHASES, 0.3 + SINE) == pytest.approx(0.3, abs=1e-6)
    assert osc.isf_dc(PHASES, -0.3 + SINE) == pytest.approx(-0.3, abs=1e-6)


def test_isf_order_of_samples_does_not_matter():
    order = np.random.default_rng(3).permutation(PHASES.size)
    assert osc.isf_rms(PHASES[order], SINE[order]) == pytest.approx(osc.isf_rms(PHASES, SINE))


@pytest.mark.parametrize("phases, values", [
    ([0.1, 0.2], [1.0]),
    ([0.1, 1.2], [1.0, 2.0]),
    ([0.1, 0.1], [1.0, 2.0]),
    ([0.1, -0.2], [1.0, 2.0]),
    ([0.1, 0.2], [1.0, float("inf")]),
])
def test_isf_samples_that_must_fail(phases, values):
    with pytest.raises(osc.NoiseError):
        osc.isf_rms(phases, values)


# WHITE NOISE

def test_sine_isf_gives_known_phase_noise_at_1mhz():
    # Gamma_rms^2 = 1/2, 1e-22 A^2/Hz, 100 fC: L = 10 log10(0.5e-22 / (2 (1e-13 2 pi 1e6)^2))
    h2 = osc.white_h2(PHASES, SINE, Q_MAX, PHASES, np.full(40, 1e-22), 1)
    assert h2 == pytest.approx(0.5e-22 / (Q_MAX * 2 * np.pi) ** 2, rel=0.01)
    assert osc.phase_noise_dbc(h2, 0.0, 1e6) == pytest.approx(-101.98, abs=0.05)
    three = osc.white_h2(PHASES, SINE, Q_MAX, PHASES, np.full(40, 1e-22), 3)
    assert osc.phase_noise_dbc(three, 0.0, 1e6) == pytest.approx(-101.98 + 4.77, abs=0.05)


def test_white_noise_follows_the_cycle():
    # noise only while Gamma is positive counts half the constant case, whichever half
    bias = np.arange(2000) / 2000
    first = np.where(bias < 0.5, 2e-22, 0.0)
    h2_first = osc.white_h2(PHASES, SINE, Q_MAX, bias, first, 1)
    h2_second = osc.white_h2(PHASES, SINE, Q_MAX, bias, first[::-1], 1)
    full = osc.white_h2(PHASES, SINE, Q_MAX, bias, np.full(2000, 1e-22), 1)
    assert h2_first == pytest.approx(full, rel=0.02)
    assert h2_second == pytest.approx(full, rel=0.02)


def test_white_noise_charge_scale():
    one = osc.white_h2(PHASES, SINE, Q_MAX, PHASES, np.full(40, 1e-22), 1)
    two = osc.white_h2(PHASES, SINE, 2 * Q_MAX, PHASES, np.full(40, 1e-22), 1)
    assert two == pytest.approx(one / 4, rel=1e-9)


def test_white_inputs_that_must_fail():
    with pytest.raises(osc.NoiseError):
        osc.white_h2(PHASES, SINE, Q_MAX, PHASES, np.full(39, 1e-22), 1)
    with pytest.raises(osc.NoiseError):
        osc.white_h2(PHASES, SINE, Q_MAX, PHASES, np.full(40, -1e-22), 1)
    with pytest.raises(osc.NoiseError):
        osc.white_h2(PHASES, SINE, 0.0, PHASES, np.full(40, 1e-22), 1)


# FLICKER NOISE

def test_flicker_sees_the_isf_mean():
    # Gamma = 0.2 + sine, constant K: h3 = (0.2 sqrt(K))^2 / (q_max 2 pi)^2
    h3 = osc.flicker_h3(PHASES, 0.2 + SINE, Q_MAX, PHASES, [np.full(40, 1e-17)], 1)
    assert h3 == pytest.approx(0.04e-17 / (Q_MAX * 2 * np.pi) ** 2, rel=1e-3)
    assert osc.flicker_h3(PHASES, SINE, Q_MAX, PHASES, [np.full(40, 1e-17)], 1) == pytest.approx(0, abs=1e-3)


def test_flicker_of_each_half_converts_on_its_own():
    # K in one half of the cycle only: mean(Gamma sqrt(K)) = sqrt(4e-17) / pi, either sign
    bias = np.arange(4000) / 4000
    pull_up = np.where(bias < 0.5, 4e-17, 0.0)
    pull_down = pull_up[::-1].copy()
    expected = (math.sqrt(4e-17) / math.pi) ** 2 / (Q_MAX * 2 * np.pi) ** 2
    one = osc.flicker_h3(PHASES, SINE, Q_MAX, bias, [pull_up], 1)
    both = osc.flicker_h3(PHASES, SINE, Q_MAX, bias, [pull_up, pull_down], 1)
    assert one == pytest.approx(expected, rel=0.01)
    assert both == pytest.approx(2 * expected, rel=0.01)
    # the same noise taken as one source would cancel
    merged = osc.flicker_h3(PHASES, SINE, Q_MAX, bias, [pull_up + pull_down], 1)
    assert merged < 1e-3 * expected


def test_flicker_inputs_that_must_fail():
    with pytest.raises(osc.NoiseError):
        osc.flicker_h3(PHASES, SINE, Q_MAX, PHASES, [], 1)
    with pytest.raises(osc.NoiseError):
        osc.flicker_h3(PHASES, SINE, Q_MAX, PHASES, [np.full(40, -1e-17)], 1)
    with pytest.raises(osc.NoiseError):
        osc.flicker_h3(PHASES, SINE, Q_MAX, PHASES[:30], [np.full(40, 1e-17)], 1)


# L(f)

def test_phase_noise_of_flicker_alone():
    # S_phi(1 MHz) = 1e6 / 1e18 = 1e-12, half of it in dBc/Hz
    assert osc.phase_noise_dbc(0.0, 1e6, 1e6) == pytest.approx(10 * math.log10(0.5e-12), abs=1e-9)
    assert osc.phase_noise_dbc(100.0, 0.0, 1e6) == pytest.approx(-103.01, abs=0.01)


@pytest.mark.parametrize("h2, h3, offset", [(0.0, 0.0, 1e6), (-1.0, 0.0, 1e6), (1.0, float("nan"), 1e6),
                                            (1.0, 0.0, 0.0)])
def test_phase_noise_inputs_that_must_fail(h2, h3, offset):
    with pytest.raises(osc.NoiseError):
        osc.phase_noise_dbc(h2, h3, offset)

