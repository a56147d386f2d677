import numpy as np
import pytest

from model.loop_response import (bandwidth_and_peaking, clipped_gain, closed_loop, gear_describing_pole,
                                 largest_pole, relay_gain)


def test_acquisition_gains_without_delay():
    bandwidth, peaking = bandwidth_and_peaking(1 / 4, 1 / 64, 0)
    assert bandwidth == pytest.approx(14.6e6, abs=0.1e6)
    assert peaking == pytest.approx(1.3, abs=0.05)


def test_tracking_gains_with_one_cycle_delay():
    bandwidth, peaking = bandwidth_and_peaking(1 / 8, 1 / 256, 1)
    assert bandwidth == pytest.approx(7.8e6, abs=0.1e6)
    assert peaking == pytest.approx(1.43, abs=0.05)


def test_delay_widens_and_peaks():
    narrow, low_peak = bandwidth_and_peaking(1 / 8, 1 / 256, 1)
    wide, high_peak = bandwidth_and_peaking(1 / 8, 1 / 256, 2)
    assert wide == pytest.approx(9.5e6, abs=0.1e6)
    assert wide > narrow and high_peak > low_peak


def test_doubled_gain_is_not_mistaken():
    bandwidth, _ = bandwidth_and_peaking(2 / 8, 2 / 256, 1)
    assert bandwidth > 1.5 * 7.8e6


def test_unity_at_low_frequency():
    assert abs(closed_loop(1e3, 1 / 8, 1 / 256, 1)) == pytest.approx(1.0, abs=1e-3)


def test_zero_gain_raises():
    with pytest.raises(ValueError):
        bandwidth_and_peaking(0.0, 0.0, 1)


def test_tracking_gains_at_the_rtl_delay():
    bandwidth, peaking = bandwidth_and_peaking(1 / 8, 1 / 256, 2)
    assert bandwidth == pytest.approx(9.50e6, abs=0.05e6)
    assert peaking == pytest.approx(1.64, abs=0.05)


def test_saturation_gear_poles():
    assert largest_pole(1, 1 / 8, 1) == pytest.approx(1.068, abs=0.002)
    assert largest_pole(1, 1 / 8, 2) == pytest.approx(1.214, abs=0.002)
    assert largest_pole(1 / 2, 1 / 32, 2) == pytest.approx(0.969, abs=0.002)
    assert largest_pole(1 / 8, 1 / 256, 2) < 1 and largest_pole(1 / 4, 1 / 64, 2) < 1


def test_acquisition_gains_at_the_rtl_delay():
    bandwidth, peaking = bandwidth_and_peaking(1 / 4, 1 / 64, 2)
    assert bandwidth == pytest.approx(25.2e6, abs=0.1e6)
    assert peaking == pytest.approx(3.51, abs=0.05)
    assert largest_pole(1 / 4, 1 / 64, 2) == pytest.approx(0.921, abs=0.002)
    assert largest_pole(1 / 4, 1 / 128, 2) == pytest.approx(0.965, abs=0.002)


def test_fallback_gear():
    bandwidth, peaking = bandwidth_and_peaking(1 / 8, 1 / 1024, 2)
    assert bandwidth == pytest.approx(8.31e6, abs=0.05e6)
    assert peaking == pytest.approx(0.46, abs=0.05)


def test_describing_functions_at_twice_the_range():
    assert clipped_gain(2.0) == pytest.approx(0.6090, abs=1e-4)
    assert relay_gain(2.0) == pytest.approx(0.5513, abs=1e-4)
    assert clipped_gain(1.0) == pytest.approx(1.0)
    assert relay_gain(1.0) == pytest.approx(0.0)
    assert clipped_gain(10.0) < clipped_gain(2.0) and relay_gain(10.0) < relay_gain(2.0)


def test_saturation_gear_describing_poles():
    tracking, acquisition = (1 / 8, 1 / 256), (1 / 4, 1 / 64)
    for linear in (tracking, acquisition):
        assert gear_describing_pole(linear, (1 / 2, 1 / 32), 2) == pytest.approx(0.990, abs=0.002)
        assert gear_describing_pole(linear, (1, 1 / 8), 2) > 1.07
        assert gear_describing_pole(linear, (2, 10 / 32), 2) > 1.3
    assert gear_describing_pole(tracking, (1 / 2, 1 / 32), 1) < 1
