import math
from pathlib import Path

import numpy as np
import pytest

from benches import model_bench
from model import loop_response, noise

# pytest.approx adds an absolute tolerance of 1e-12 by default, a whole picosecond in seconds,
# so every comparison here sets abs.
CASES = Path(__file__).parent / "cases"
PERIOD = 1 / noise.REFERENCE_HZ
LOOP = noise.loop_settings(1 / 8, 1 / 256, 1)
OPEN = noise.loop_settings(1 / 8, 1 / 256, 1, gain=0.0)


def sources(**changes):
    level = -85.0
    values = {"dco_frequency_hz": 5.0e9, "dco_h2_rad2hz": 2 * 10 ** (level / 10) * 1e12,
              "dco_h3_rad2hz2": 0.0, "dco_l_1mhz_dbc": level, "isf_rms": 0.3, "isf_dc": 0.01,
              "isf_kicks": 20, "isf_linearity_error": 0.05, "tdc_noise_rms_s": 0.3e-12,
              "refrx_noise_rms_s": 0.2e-12, "flicker_modelled": False, "cpu_s": 12.0}
    values.update(changes)
    return values


def impulse_response(numerator, denominator, count=4000):
    """Impulse response of a ratio of polynomials in z^-1, by the difference equation."""
    output = np.zeros(count)
    for n in range(count):
        total = numerator[n] if n < len(numerator) else 0.0
        for k in range(1, len(denominator)):
            if n - k >= 0:
                total -= denominator[k] * output[n - k]
        output[n] = total / denominator[0]
    return output


def closed_loop_polynomials(alpha, beta, delay):
    """N = z^-(d+1) (alpha + beta - alpha z^-1) of L(z) = N / (1 - z^-1)^2, and the closed-loop
    denominator (1 - z^-1)^2 + N."""
    numerator = np.zeros(delay + 3)
    numerator[delay + 1] = alpha + beta
    numerator[delay + 2] = -alpha
    denominator = np.zeros(delay + 3)
    denominator[:3] = (1.0, -2.0, 1.0)
    return numerator, denominator + numerator


def line_power(samples):
    """Mean square of the straight lines between samples, per sample period, from zero before
    the first sample."""
    samples = np.r_[0.0, samples]
    return float(np.sum(samples[:-1] ** 2 + samples[:-1] * samples[1:] + samples[1:] ** 2) / 3)


def whole_band(spectrum, high=40.25 * noise.REFERENCE_HZ):
    """Integral from 1 Hz to about 40 f_ref, fine enough for the ripple of the hold."""
    frequency = noise.log_grid(1.0, high, 40001)
    return noise.integrate_grid(frequency, spectrum(frequency))[0]


# LOOP TRANSFERS

@pytest.mark.parametrize("frequency", [3e6, 47e6, 124e6])
def test_ramp_aliases_add_up_to_the_sampled_integrator(frequency):
    k = np.arange(-20000, 20001)
    total = noise.ramp(frequency - k * noise.REFERENCE_HZ).sum()
    z_inverse = noise.unit_delay(frequency)
    assert total == pytest.approx(z_inverse / (1 - z_inverse), rel=1e-4, abs=0)


def test_error_transfer_is_the_sampled_one_well_inside_the_band():
    h = noise.transfers(1e5, LOOP)
    closed = loop_response.closed_loop(1e5, 1 / 8, 1 / 256, 1)
    assert abs(h["error"]) == pytest.approx(abs(1 - closed), rel=0.02, abs=0)
    assert abs(h["low"]) == pytest.approx(abs(closed), rel=1e-3, abs=0)


# SOURCES THROUGH THE LOOP

@pytest.mark.parametrize("delay", [1, 2])
def test_white_source_through_the_loop_gives_the_power_of_its_impulse_response(delay):
    rms = 0.4e-12
    numerator, denominator = closed_loop_polynomials(1 / 8, 1 / 256, delay)
    response = impulse_response(numerator, denominator)
    expected = (2 * math.pi * noise.OUTPUT_HZ * rms) ** 2 * line_power(response)
    loop = noise.loop_settings(1 / 8, 1 / 256, delay)
    got = whole_band(lambda frequency: noise.sampled_output(frequency, rms, loop))
    assert got == pytest.approx(expected, rel=1e-5, abs=0)


def test_white_source_in_band_is_the_sampled_floor_and_falls_outside():
    rms = 1e-12
    floor = 2 * PERIOD * (2 * math.pi * noise.OUTPUT_HZ * rms) ** 2
    assert noise.sampled_output(1e4, rms, LOOP) == pytest.approx(floor, rel=1e-3, abs=0)
    assert noise.sampled_output(100e6, rms, LOOP) < 0.05 * floor


def test_dither_without_the_loop_is_the_held_residue():
    lsb = 3e6
    expected = (2 * math.pi * PERIOD * lsb) ** 2 / 12 * 2 / 3
    assert whole_band(lambda frequency: noise.dither_output(frequency, lsb, OPEN)) \
        == pytest.approx(expected, rel=1e-5, abs=0)


def test_dither_through_the_loop_gives_the_power_of_the_error_response():
    lsb = 3e6
    numerator, denominator = closed_loop_polynomials(1 / 8, 1 / 256, 1)
    error = impulse_response(denominator - numerator, denominator)
    expected = (2 * math.pi * PERIOD * lsb) ** 2 / 12 * line_power(error)
    assert whole_band(lambda frequency: noise.dither_output(frequency, lsb, LOOP)) \
        == pytest.approx(expected, rel=1e-5, abs=0)


def test_dither_residue_of_the_rtl_is_white_with_a_wandering_word():
    # first-order sigma-delta of rtl/dither.sv on a word that wanders over three whole LSBs
    words = 31 * 64 + np.random.default_rng(3).integers(-96, 96, 20000)
    accumulator, residues = 0, []
    for word in words:
        accumulator = (accumulator + (int(word) & 63)) & 63
        residues.append(accumulator / 64)
    residues = np.array(residues)
    assert np.var(residues) == pytest.approx(1 / 12, rel=0.03, abs=0)
    assert abs(np.corrcoef(residues[:-1], residues[1:])[0, 1]) < 0.05


def test_dco_white_fm_through_the_loop_gives_the_sampled_walk_and_the_bridge():
    # White FM is a phase walk; between reference edges it is the straight line through the
    # sampled walk, which the loop shapes by E(z), plus a Brownian bridge the loop cannot see.
    h2 = 1e4
    walk = (2 * math.pi) ** 2 * h2 / 2 * PERIOD
    numerator, denominator = closed_loop_polynomials(1 / 8, 1 / 256, 1)
    expected = walk * line_power(impulse_response([1.0, -1.0], denominator)) + walk / 6
    high = 40.25 * noise.REFERENCE_HZ
    got = whole_band(lambda frequency: noise.dco_output(frequency, h2, 0.0, LOOP), high) + h2 / high
    assert got == pytest.approx(expected, rel=1e-5, abs=0)


def test_free_running_terms_and_jitter_conversion():
    assert noise.dco_free(2e6, 8e3, 0.0) == pytest.approx(2e-9, rel=1e-9, abs=0)
    assert noise.dco_free(2e6, 0.0, 8e9) == pytest.approx(1e-9, rel=1e-9, abs=0)
    variance = (2 * math.pi * noise.OUTPUT_HZ * 1e-12) ** 2
    assert noise.jitter_s(variance) == pytest.approx(1e-12, rel=1e-9, abs=0)


def test_dco_noise_is_high_passed():
    h2 = 1e4
    free = noise.dco_free(np.array([1e4, 100e6]), h2, 0.0)
    shaped = noise.dco_output(np.array([1e4, 100e6]), h2, 0.0, LOOP)
    assert shaped[0] < 1e-4 * free[0]
    assert 0.5 * free[1] < shaped[1] < 1.5 * free[1]
    assert noise.dco_output(3e6, h2, 0.0, OPEN) \
        == pytest.approx(noise.dco_free(3e6, h2, 0.0), rel=1e-12, abs=0)


def test_alias_sum_of_a_1_over_f2_term_is_its_closed_form():
    f, h2 = np.array([1e6, 30e6, 120e6]), 5e3
    angle = math.pi * f / noise.REFERENCE_HZ
    closed = h2 * ((math.pi / noise.REFERENCE_HZ) ** 2 / np.sin(angle) ** 2 - 1 / f ** 2)
    assert noise.alias_sum(f, h2, 0.0) == pytest.approx(closed, rel=1e-6, abs=0)


def test_reference_floor_reaches_the_output_n_times_in_band():
    level = 10 * math.log10(noise.reference_output(1e4, -150.0, LOOP) / 2)
    assert level == pytest.approx(-150.0 + 20 * math.log10(20), abs=0.01)


# INTEGRATION

def test_integral_of_1_over_f2_and_f3_is_the_closed_form():
    h2, h3 = 2e3, 5e9
    value, error = noise.integrate(lambda frequency: h2 / frequency ** 2 + h3 / frequency ** 3)
    low, high = noise.BAND_HZ
    closed = h2 * (1 / low - 1 / high) + h3 / 2 * (1 / low ** 2 - 1 / high ** 2)
    assert value == pytest.approx(closed, rel=1e-9, abs=0)
    assert error < 1e-9 * closed


def test_integration_rejects_a_bad_spectrum_or_grid():
    with pytest.raises(noise.NoiseError):
        noise.integrate(lambda frequency: np.full_like(frequency, np.nan))
    with pytest.raises(noise.NoiseError):
        noise.integrate_grid(np.linspace(1e6, 1e8, 101), np.ones(101))


# BUDGET

def test_budget_terms_scale_as_their_sources():
    mode = {"tdc_q_rms_s": 0.3e-12, "lsb_hz": 2.4e6}
    base = noise.budget(sources(), mode, LOOP, 0.0)
    doubled = noise.budget(sources(dco_h2_rad2hz=2 * sources()["dco_h2_rad2hz"],
                                   dco_l_1mhz_dbc=-85.0 + 10 * math.log10(2)), mode, LOOP, 0.0)
    assert doubled["dco"] == pytest.approx(math.sqrt(2) * base["dco"], rel=1e-9, abs=0)
    assert noise.budget(sources(tdc_noise_rms_s=0.6e-12), mode, LOOP, 0.0)["tdc_noise"] \
        == pytest.approx(2 * base["tdc_noise"], rel=1e-9, abs=0)
    rss = math.sqrt(sum(base[name] ** 2 for name in noise.SOURCE_NAMES))
    assert base["random"] == pytest.approx(rss, rel=1e-9, abs=0)


def test_dco_noise_measured_off_5ghz_is_referred_to_5ghz():
    mode = {"tdc_q_rms_s": 0.3e-12, "lsb_hz": 2.4e6}
    at_5 = noise.budget(sources(), mode, LOOP, 0.0)["dco"]
    at_4 = noise.budget(sources(dco_frequency_hz=4.0e9), mode, LOOP, 0.0)["dco"]
    assert at_4 == pytest.approx(at_5 * 5 / 4, rel=1e-9, abs=0)


def test_limit_cycle_is_added_as_a_separate_part():
    mode = {"tdc_q_rms_s": 0.3e-12, "lsb_hz": 2.4e6}
    figures = noise.budget(sources(), mode, LOOP, 1e-12)
    assert figures["total"] == pytest.approx(math.hypot(figures["random"], 1e-12), rel=1e-9, abs=0)
    assert "total" not in noise.budget(None, mode, LOOP, 1e-12)
    with pytest.raises(noise.NoiseError):
        noise.budget(sources(), mode, LOOP, float("nan"))


@pytest.mark.parametrize("changes", [
    {"dco_h2_rad2hz": "6.3e3"},
    {"tdc_noise_rms_s": None},
    {"isf_rms": float("nan")},
    {"tdc_noise_rms_s": 0.3},                       # ps given for s
    {"dco_frequency_hz": 5.0},                      # GHz given for Hz
    {"dco_l_1mhz_dbc": -85.0 + 3.0},                # two-sided h2 against a one-sided L
    {"dco_h2_rad2hz": -1.0},
    {"flicker_modelled": 0.5},
])
def test_garbled_sources_fail(changes):
    with pytest.raises(noise.NoiseError):
        noise.check_sources(sources(**changes))


def test_missing_sources_fail():
    values = sources()
    del values["refrx_noise_rms_s"]
    with pytest.raises(noise.NoiseError, match="refrx_noise_rms_s"):
        noise.check_sources(values)
    with pytest.raises(noise.NoiseError):
        noise.check_sources(None)
    assert noise.check_sources(sources())["flicker_modelled"] == 0.0


# TDC QUANTISATION

def staircase(thresholds, period, codes_per_period=8, periods=2, points=1600):
    offsets = np.arange(points) * periods * period / points
    codes = []
    for offset in offsets:
        whole, residue = divmod(offset, period)
        index = np.searchsorted(thresholds, residue, side="right") - 1
        codes.append(codes_per_period * whole + index)
    return offsets, np.array(codes, dtype=float)


def test_uniform_tdc_gives_step_over_root_12():
    period = 8e-12
    result = noise.quantisation(*staircase(np.arange(8) * 1e-12, period), period)
    assert result["step_s"] == pytest.approx(1e-12, rel=1e-3, abs=0)
    assert result["rms_s"] == pytest.approx(1e-12 / math.sqrt(12), rel=1e-3, abs=0)
    assert result["widest_steps"] == pytest.approx(1.0, rel=0.02, abs=0)


@pytest.mark.parametrize("thresholds", [[0, 2, 3, 4, 5, 6, 7], [0, 1, 2, 3, 4, 5, 6]])
def test_missing_code_widens_and_adds_error_wherever_it_sits(thresholds):
    period = 8e-12
    offsets, codes = staircase(np.array(thresholds) * 1e-12, period)
    if thresholds[-1] == 6:
        codes[codes % 8 == 6] = np.floor(codes[codes % 8 == 6] / 8) * 8 + 6    # last code two wide
    result = noise.quantisation(offsets, codes, period)
    assert result["widest_steps"] == pytest.approx(2.0, rel=0.02, abs=0)
    assert result["rms_s"] > 1.2e-12 / math.sqrt(12)


def test_fitted_tdc_table_in_both_modes():
    tau = 12.0
    table = {"origin_ps": 40.0, "origin_count": 4, "tau_ps": tau, "lock_ps": 40.0 + tau / 2,
             "segments": [(index * tau / 8, 0, index + 1) for index in range(8)]}
    amplifier = model_bench.tdc_quantisation(table)
    fallback = model_bench.tdc_quantisation(table, fallback=True)
    assert amplifier["rms_s"] == pytest.approx(tau / 8 / math.sqrt(12) * 1e-12, rel=2e-3, abs=0)
    assert fallback["rms_s"] == pytest.approx(tau / math.sqrt(12) * 1e-12, rel=2e-3, abs=0)
    assert fallback["step_s"] == pytest.approx(amplifier["step_s"], rel=1e-9, abs=0)


@pytest.mark.parametrize("offsets, codes, period", [
    (np.arange(100) * 0.1e-12, np.full(100, 3.0), 5e-12),                     # never changes
    (np.arange(100) * 0.1e-12, -np.floor(np.arange(100) / 10), 5e-12),        # falls
    (np.arange(100) * 0.1e-12, np.floor(np.arange(100) / 10), 3.3e-12),       # not whole periods
    (np.arange(100) * 0.1e-12, np.r_[np.floor(np.arange(99) / 10), np.nan], 5e-12),
])
def test_garbled_tdc_reads_fail(offsets, codes, period):
    with pytest.raises(noise.NoiseError):
        noise.quantisation(offsets, codes, period)


# LIMIT CYCLE AND SPURS

def tones(*pairs, count=8192):
    time = np.arange(count) * PERIOD
    return sum(amplitude * np.sin(2 * math.pi * frequency * time) for amplitude, frequency in pairs)


@pytest.mark.parametrize("frequency", [5e6, 5.0183e6, 31.1e6])
def test_tone_gives_its_rms_and_spur(frequency):
    amplitude = 1e-12
    result = noise.limit_cycle(tones((amplitude, frequency)))
    hold = np.sinc(frequency / noise.REFERENCE_HZ) ** 2
    assert result["rms_s"] == pytest.approx(amplitude * hold / math.sqrt(2), rel=0.02, abs=0)
    peak_rad = 2 * math.pi * noise.OUTPUT_HZ * amplitude * hold
    assert result["spur_dbc"] == pytest.approx(20 * math.log10(peak_rad / 2), abs=0.2)
    assert result["spur_hz"] == pytest.approx(frequency, abs=2 * noise.REFERENCE_HZ / 8192)


def test_tone_below_the_band_leaves_no_jitter():
    assert noise.limit_cycle(tones((1e-12, 0.3e6)))["rms_s"] < 0.01e-12


@pytest.mark.parametrize("first, second", [(1e-12, 0.3e-12), (0.3e-12, 1e-12)])
def test_spur_is_the_larger_line_in_either_order(first, second):
    result = noise.limit_cycle(tones((first, 7e6), (second, 40e6)))
    assert result["spur_hz"] == pytest.approx(7e6 if first > second else 40e6, rel=0.01, abs=0)


def test_garbled_limit_cycle_fails():
    with pytest.raises(noise.NoiseError):
        noise.limit_cycle(np.r_[tones((1e-12, 5e6))[:-1], np.nan])
    with pytest.raises(noise.NoiseError):
        noise.limit_cycle(np.zeros(10))


# SPECTRA FILE

def test_spectra_round_trip(tmp_path):
    frequency = noise.log_grid(1e4, 1e8, 5)
    spectra = {"dco": frequency ** -2, "total": 2 * frequency ** -2}
    noise.write_spectra(tmp_path / "psd.txt", frequency, spectra, "round trip")
    read = noise.read_spectra(tmp_path / "psd.txt")
    assert list(read) == ["frequency_hz", "dco", "total"]
    assert read["total"] == pytest.approx(2 * frequency ** -2, rel=1e-5, abs=0)
    assert noise.read_spectra(CASES / "noise_psd_nominal.txt")["tdc_q"][1] == 2e-12


@pytest.mark.parametrize("name", ["noise_psd_garbled.txt", "noise_psd_missing_column.txt",
                                  "noise_psd_absent.txt"])
def test_garbled_spectra_file_fails(name):
    with pytest.raises((noise.NoiseError, OSError)):
        noise.read_spectra(CASES / name)
