import numpy as np
import pytest

from benches import loop, spice


def test_first_edge_one_period_ahead_of_the_target():
    # target 5.076 ns, 3.997 ns at the preset and 4.049 ns at code 0
    assert loop.first_fb_edge(5.076e-9, 3.997e-9, 4.049e-9) == pytest.approx(1.079e-9, abs=1e-15)


def test_target_inside_the_first_idle_period():
    assert loop.first_fb_edge(1.0e-9, 4.0e-9, 4.2e-9) == pytest.approx(1.0e-9, abs=1e-15)


def test_first_edge_is_never_past_the_idle_period():
    # an idle period shorter than the preset period still holds the first edge
    first = loop.first_fb_edge(9.0e-9, 4.0e-9, 1.5e-9)
    assert 0 < first <= 1.5e-9
    assert first == pytest.approx(1.0e-9, abs=1e-15)


@pytest.mark.parametrize("target", [0.0, -1e-9])
def test_no_edge_before_time_zero(target):
    with pytest.raises(spice.BenchError):
        loop.first_fb_edge(target, 4.0e-9, 4.2e-9)


# RING READING

def ring(periods_s, start_s=0.3e-9):
    """fb edges with the given periods and 20 ck edges in each, and a code log at each fb fall."""
    feedback = start_s + np.concatenate([[0.0], np.cumsum(periods_s)])
    clock = np.concatenate([edge - 5e-12 + np.arange(20) * period / 20
                            for edge, period in zip(feedback[:-1], periods_s)])
    return feedback, clock


def write_codes(folder, feedback, band, codes):
    lines = [f"{int(round((edge + 2e-9) * 1e12))} {band} {code}\n"
             for edge, code in zip(feedback[:-1], codes)]
    (folder / "code_log.txt").write_text("".join(lines))


def test_ring_reading_of_a_settled_ring(tmp_path):
    periods = np.full(9, 20 / 4.998e9)
    periods[:2] = 20 / 4.990e9
    feedback, clock = ring(periods)
    write_codes(tmp_path, feedback, 113, [10] * 9)
    reading = loop.ring_reading(tmp_path, feedback, clock, 113, 4, 3.8e6)
    assert reading["hz"] == pytest.approx(4.998e9, rel=1e-9)
    assert reading["edges"][0] > loop.RING_SETTLE_S
    assert list(reading["codes"]) == [10] * 4


def test_ring_reading_fails_while_the_ring_moves(tmp_path):
    # 0.2 LSB between the halves of the reading
    frequency = 4.990e9 + 0.3e6 * np.arange(9)
    feedback, clock = ring(20 / frequency)
    write_codes(tmp_path, feedback, 113, [10] * 9)
    with pytest.raises(spice.BenchError):
        loop.ring_reading(tmp_path, feedback, clock, 113, 4, 3.0e6)


def test_ring_reading_needs_the_right_count_band_and_length(tmp_path):
    periods = np.full(9, 20 / 5.0e9)
    feedback, clock = ring(periods)
    write_codes(tmp_path, feedback, 112, [10] * 9)
    with pytest.raises(spice.BenchError):
        loop.ring_reading(tmp_path, feedback, clock, 113, 4, 3.8e6)
    write_codes(tmp_path, feedback, 113, [10] * 9)
    with pytest.raises(spice.BenchError):
        loop.ring_reading(tmp_path, feedback, np.delete(clock, 100), 113, 4, 3.8e6)
    with pytest.raises(spice.BenchError):
        loop.ring_reading(tmp_path, feedback[:6], clock, 113, 4, 3.8e6)


def test_preset_frequency_up_to_the_first_other_code(tmp_path):
    periods = np.array([20 / 5.002e9] * 3 + [20 / 4.99e9] * 3)
    feedback, _ = ring(periods, start_s=0.8e-9)
    write_codes(tmp_path, feedback, 113, [12, 12, 12, 10, 10, 11])
    hz, count = loop.preset_frequency(tmp_path, feedback, 113, 12)
    assert count == 3
    assert hz == pytest.approx(5.002e9, rel=1e-9)
    with pytest.raises(spice.BenchError):
        loop.preset_frequency(tmp_path, feedback, 113, 11)


# TDC STEP FROM THE FITS' SWEEP

def test_detector_step_of_a_known_staircase():
    # 1.1 ps steps, the sweep at tau_c / 16 over one coarse period and a saturated point each end
    tau_ps, step_ps = 8.8, 1.1
    offsets = 40.0 + np.arange(16) * tau_ps / 16
    codes = [(offset, 4, 1 + int((offset - 40.0) // step_ps)) for offset in offsets]
    codes = [(0.0, 0, 0)] + codes + [(120.0, 8, 10)]
    assert loop.detector_step(codes) == pytest.approx(step_ps * 1e-12, rel=0.08)


def test_detector_step_needs_a_rising_code():
    falling = [(40.0 + index, 4, 7 - index) for index in range(6)]
    with pytest.raises(spice.BenchError):
        loop.detector_step(falling)
    with pytest.raises(spice.BenchError):
        loop.detector_step([(0.0, 0, 0), (40.0, 4, 4), (120.0, 8, 8)])
