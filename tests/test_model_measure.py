from pathlib import Path

import numpy as np
import pytest

from model import parameters, response

REFERENCE_HZ = 250e6
CASES = Path(__file__).resolve().parent / "cases"


def first_order(frequency_hz, corner_hz):
    return 1 / np.abs(1 + 1j * frequency_hz / corner_hz)


def sampled_tone(frequency_hz, gain, phase, cycles=2000):
    time_s = np.arange(cycles) / REFERENCE_HZ
    return time_s, gain * np.cos(2 * np.pi * frequency_hz * time_s + phase) + 3.0


# TONES AND BANDWIDTH

def test_tone_amplitude_and_phase():
    time_s, signal = sampled_tone(3e6, 2.5, 0.4)
    amplitude = response.tone(time_s, signal, 3e6)
    assert abs(amplitude) == pytest.approx(2.5, rel=1e-6)
    assert np.angle(amplitude) == pytest.approx(0.4, abs=1e-6)


def test_tone_sign_follows_an_inverted_signal():
    time_s, signal = sampled_tone(3e6, 1.0, 0.0)
    assert response.tone(time_s, signal, 3e6).real > 0
    assert response.tone(time_s, 6.0 - signal, 3e6).real < 0


def test_first_order_bandwidth():
    frequency = np.array([0.5, 1, 2, 4, 6, 8, 10, 12, 15, 20, 30]) * 1e6
    bandwidth, peaking = response.bandwidth_from_points(frequency, first_order(frequency, 9e6))
    assert bandwidth == pytest.approx(9e6, rel=0.03)
    assert peaking == pytest.approx(0.0, abs=1e-9)


def test_doubled_corner_is_caught():
    frequency = np.array([0.5, 1, 2, 4, 6, 8, 10, 12, 15, 20, 30]) * 1e6
    narrow, _ = response.bandwidth_from_points(frequency, first_order(frequency, 5e6))
    wide, _ = response.bandwidth_from_points(frequency, first_order(frequency, 10e6))
    assert wide / narrow == pytest.approx(2.0, rel=0.05)


def test_peaking_of_a_known_peak():
    frequency = np.array([1, 2, 3, 4, 5, 6, 8, 10, 15]) * 1e6
    gain = np.array([1.0, 1.1, 1.2589, 1.1, 1.0, 0.9, 0.6, 0.4, 0.2])
    _, peaking = response.bandwidth_from_points(frequency, gain)
    assert peaking == pytest.approx(2.0, abs=0.01)


def test_transfer_without_a_corner_fails():
    frequency = np.array([1, 2, 3]) * 1e6
    with pytest.raises(response.ResponseError):
        response.bandwidth_from_points(frequency, [1.0, 1.0, 1.0])
    with pytest.raises(response.ResponseError):
        response.bandwidth_from_points(frequency, [1.0, 0.0, 0.5])


# SETTLING

def test_settle_time_of_an_exponential():
    time_s = np.arange(0, 2e-6, 4e-9)
    start = 100e-9
    value = 5e9 + np.where(time_s < start, 0.0, 50e6 * np.exp(-(time_s - start) / 80e-9))
    settled = response.settle_time(time_s, value, 5e9, 1e6, start)
    assert settled == pytest.approx(80e-9 * np.log(50), abs=4e-9)


def test_settle_time_below_the_target():
    time_s = np.arange(0, 2e-6, 4e-9)
    value = 5e9 - 50e6 * np.exp(-time_s / 80e-9)
    assert response.settle_time(time_s, value, 5e9, 1e6, 0.0) == pytest.approx(80e-9 * np.log(50), abs=4e-9)


def test_unsettled_record_fails():
    time_s = np.arange(0, 1e-6, 4e-9)
    with pytest.raises(response.ResponseError):
        response.settle_time(time_s, np.full(time_s.size, 5.01e9), 5e9, 1e6, 0.0)


def test_moving_average():
    assert list(response.moving_average([0, 2, 4, 6], 2)) == [1, 3, 5]
    with pytest.raises(response.ResponseError):
        response.moving_average([1, 2], 3)


# SLIPS AND DROPS

def test_excursions_count_separate_runs_of_either_sign():
    error = np.array([0, 10, 250, 260, 10, -5, -230, 0, 0, 300])
    assert response.excursions(error, 200) == 3
    assert response.excursions(error, 400) == 0


def test_excursion_at_the_first_sample():
    assert response.excursions([500, 0, 0], 200) == 1


def test_lock_drops():
    assert response.drops([0, 1, 1, 0, 1, 0, 0]) == 2
    assert response.drops([1, 1, 1]) == 0


# NOISE AT THE JITTER LIMIT

def test_white_reference_share_without_loop_is_one():
    reference, _ = response.error_shares(0.0, 0.0, 1)
    assert reference == pytest.approx(1.0, rel=1e-6)


def test_noise_split_gives_the_target():
    reference_ps, walk_ps = response.noise_at_limit(5.0, 1 / 8, 1 / 256, 1)
    shares = response.error_shares(1 / 8, 1 / 256, 1)
    total = reference_ps ** 2 * shares[0] + walk_ps ** 2 * shares[1]
    assert np.sqrt(total) == pytest.approx(5.0, rel=1e-6)


# PARAMETER FILES

def test_nominal_file_reads_back(tmp_path):
    path = tmp_path / "params.txt"
    parameters.write(path, parameters.NOMINAL, "test")
    values = parameters.read(path)
    assert values["dco_top_period_ps"] == pytest.approx(94.0)
    assert values["dco_band_step_ps"][6] == pytest.approx(224.0)


def test_committed_nominal_file_is_current():
    values = parameters.read(f"{CASES}/model_params_nominal.txt")
    assert values["tdc_lock_ps"] == pytest.approx(parameters.NOMINAL["tdc_lock_ps"])


@pytest.mark.parametrize("name", ["model_params_short.txt", "model_params_garbled.txt",
                                  "model_params_missing_entry.txt"])
def test_bad_parameter_files_fail(name):
    with pytest.raises(parameters.ParameterError):
        parameters.read(f"{CASES}/{name}")


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(OSError):
        parameters.read(tmp_path / "absent.txt")
