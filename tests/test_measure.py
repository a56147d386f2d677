import numpy as np
import pytest

from benches import measure


def square(period, delay, stop, step=1e-12, vdd=0.7):
    time = np.arange(0.0, stop, step)
    phase = ((time - delay) / period) % 1.0
    return time, np.where(phase < 0.5, vdd, 0.0)


def test_rising_edges_of_a_known_square():
    time, value = square(200e-12, 30e-12, 2e-9)
    edges = measure.crossings(time, value, 0.35)
    assert edges[0] == pytest.approx(30e-12, abs=1e-12)
    assert edges.size == 10
    assert np.diff(edges) == pytest.approx(np.full(edges.size - 1, 200e-12), abs=1.01e-12)


def test_falling_edges_are_half_a_period_late():
    time, value = square(200e-12, 30e-12, 2e-9)
    rising = measure.crossings(time, value, 0.35, rising=True)
    falling = measure.crossings(time, value, 0.35, rising=False)
    offset = (falling[0] - rising[0]) % 200e-12
    assert offset == pytest.approx(100e-12, abs=1.5e-12)


def test_interpolation_on_a_ramp():
    time = np.array([0.0, 10e-12, 20e-12])
    value = np.array([0.0, 0.0, 1.0])
    assert measure.crossings(time, value, 0.25)[0] == pytest.approx(12.5e-12)


def test_counts_of_twenty():
    fast = np.arange(0, 100) * 200e-12 + 5e-12
    slow = np.arange(0, 5) * 4e-9
    assert list(measure.counts_between(fast, slow)) == [20, 20, 20, 20]


def test_counts_catch_a_miscount():
    fast = np.arange(0, 100) * 200e-12 + 5e-12
    slow = np.array([0.0, 4e-9, 7.8e-9, 12e-9])
    assert list(measure.counts_between(fast, slow)) == [20, 19, 21]


def test_pair_edges_sign():
    reference = np.array([0.0, 4e-9])
    late = measure.pair_edges(reference, reference + 30e-12, 100e-12)
    early = measure.pair_edges(reference, reference - 30e-12, 100e-12)
    assert late == pytest.approx([30e-12, 30e-12])
    assert early == pytest.approx([-30e-12, -30e-12])


def test_pair_edges_outside_window_is_nan():
    errors = measure.pair_edges(np.array([0.0]), np.array([500e-12]), 100e-12)
    assert np.isnan(errors[0])


def test_settle_verdict_locked_and_not():
    settled = [20, 12, 5, 3] + [1, -1] * 5
    phase = np.zeros(len(settled))
    verdict = measure.settle_verdict(settled, phase, 6, 10, 200e-12)
    assert verdict["locked"] and verdict["settle_cycle"] == 2
    late = [20, 12, 5, 3] + [1, -1] * 4 + [7, 1]
    assert not measure.settle_verdict(late, phase, 6, 10, 200e-12)["locked"]


def test_settle_verdict_slip():
    errors = [1] * 12
    phase = np.zeros(12)
    phase[3] = 250e-12
    verdict = measure.settle_verdict(errors, phase, 6, 10, 200e-12)
    assert verdict["slipped"] and not verdict["locked"]


def test_settle_verdict_too_short():
    with pytest.raises(measure.MeasureError):
        measure.settle_verdict([0] * 5, np.zeros(5), 6, 10, 200e-12)


def test_step_verdict_sign_both_ways():
    falling = [31.0, 31.0, 30.9, 30.5, 30.4, 30.4]
    rising = [31.0, 31.0, 31.1, 31.5, 31.6, 31.6]
    assert measure.step_verdict(falling, 1, 1, -1)
    assert not measure.step_verdict(falling, 1, 1, +1)
    assert measure.step_verdict(rising, 1, 1, +1)
    assert not measure.step_verdict(rising, 1, 1, -1)


def test_step_verdict_too_late():
    late = [31.0, 31.0, 31.0, 31.0, 30.0, 30.0]
    assert not measure.step_verdict(late, 1, 1, -1)


# At d = 2 word[1] carries D(0) and word[2] the first D of the step at cycle 1.

def test_step_verdict_pre_step_move_of_the_wrong_sign():
    # D(0) late moves word[1] up; the step then pulls the word down
    words = [31.0, 31.25, 30.5, 30.25, 30.2, 30.2, 30.2]
    assert measure.step_verdict(words, 1, 2, -1)
    assert not measure.step_verdict(words, 1, 2, +1)


def test_step_verdict_ignores_a_pre_step_move_of_the_right_sign():
    # a turned-round D: D(0) moves word[1] down, and the step's D pushes the word up
    words = [31.0, 30.75, 31.5, 31.75, 31.8, 31.8, 31.8]
    assert not measure.step_verdict(words, 1, 2, -1)
    assert measure.step_verdict(words, 1, 2, +1)


def test_step_verdict_judges_the_first_move():
    # down first, then back up past the base: the first move decides
    words = [31.0, 31.0, 30.9, 31.5, 31.8, 31.8]
    assert measure.step_verdict(words, 1, 2, -1)
    assert not measure.step_verdict(words, 1, 2, +1)


def test_step_verdict_with_no_move_fails():
    words = [31.0, 31.25, 31.25, 31.25, 31.25, 31.25]
    assert not measure.step_verdict(words, 1, 2, -1)
    assert not measure.step_verdict(words, 1, 2, +1)


def test_step_verdict_needs_the_whole_window():
    with pytest.raises(measure.MeasureError):
        measure.step_verdict([31.0, 31.0, 30.5, 30.2], 1, 2, -1)
    with pytest.raises(measure.MeasureError):
        measure.step_verdict([31.0, 31.0, float("nan"), 30.2, 30.2], 1, 2, -1)


def test_gap_closed_both_signs():
    assert measure.gap_closed([0, -18e-12, -15e-12, -12e-12, -9e-12, -7e-12, -5e-12], 1, 6)
    assert measure.gap_closed([0, 18e-12, 15e-12, 12e-12, 9e-12, 7e-12, 5e-12], 1, 6)
    assert not measure.gap_closed([0, -18e-12, -19e-12, -20e-12, -22e-12, -25e-12, -30e-12], 1, 6)


def test_read_ctrl_log(tmp_path):
    path = tmp_path / "ctrl_log.txt"
    path.write_text("2000 3 0 1984 1980 0\n6000 -2 1 1983 1979 1\n")
    log = measure.read_ctrl_log(path)
    assert list(log["error"]) == [3, -2]
    assert log["word"][0] == pytest.approx(31.0)
    assert log["time"][1] == pytest.approx(6e-9)


def test_read_code_log(tmp_path):
    path = tmp_path / "code_log.txt"
    path.write_text("2100 113 10\n6100 113 11\n")
    log = measure.read_code_log(path)
    assert list(log["code"]) == [10, 11] and list(log["band"]) == [113, 113]
    assert log["time"][1] == pytest.approx(6.1e-9)


@pytest.mark.parametrize("name", ["code_log_garbled.txt", "code_log_short_row.txt"])
def test_read_code_log_rejects_bad_rows(name):
    with pytest.raises(measure.MeasureError):
        measure.read_code_log(f"tests/cases/{name}")


def test_read_code_log_missing(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_code_log(tmp_path / "absent.txt")


def test_period_values_of_each_interval():
    edges = np.array([0.0, 4e-9, 8e-9, 12e-9])
    times = np.array([-1e-9, 2e-9, 6e-9, 10e-9, 14e-9])
    values = np.array([9, 10, 11, 10, 12])
    assert list(measure.period_values(edges, times, values)) == [10, 11, 10]
    # a line on an edge belongs to the interval that it starts
    assert list(measure.period_values(edges, np.array([0.0, 4e-9, 8e-9]), values[:3])) == [9, 10, 11]


def test_period_values_fail_on_a_gap_or_two_values():
    edges = np.array([0.0, 4e-9, 8e-9])
    with pytest.raises(measure.MeasureError):
        measure.period_values(edges, np.array([2e-9]), np.array([10]))
    with pytest.raises(measure.MeasureError):
        measure.period_values(edges, np.array([1e-9, 3e-9, 6e-9]), np.array([10, 11, 10]))
    with pytest.raises(measure.MeasureError):
        measure.period_values(edges[::-1], np.array([2e-9, 6e-9]), np.array([10, 10]))


@pytest.mark.parametrize("name", ["ctrl_log_garbled.txt", "ctrl_log_short_row.txt"])
def test_read_ctrl_log_rejects_bad_rows(name):
    with pytest.raises(measure.MeasureError):
        measure.read_ctrl_log(f"tests/cases/{name}")


def test_read_ctrl_log_missing(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_ctrl_log(tmp_path / "absent.txt")


def test_read_wrdata(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(ref) v(fb)\n0 0 0.7\n1e-12 0.7 0\n")
    time, (reference, feedback) = measure.read_wrdata(path, ["v(ref)", "v(fb)"])
    assert list(reference) == [0, 0.7] and list(feedback) == [0.7, 0]


def test_read_wrdata_missing_vector(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(ref)\n0 0\n1e-12 0.7\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["v(ref)", "v(fb)"])


def test_limit_cycle_of_a_settled_tail():
    assert measure.peak_to_peak_tail([-12, -12, 3, 0, 1, 0, 1], 4) == 1


def test_limit_cycle_across_a_gap():
    assert measure.peak_to_peak_tail([0, 0, -4, 4, -4, 4], 4) == 8
    assert measure.peak_to_peak_tail([0, 0, 4, -4, 4, -4], 4) == 8


def test_limit_cycle_needs_enough_cycles():
    with pytest.raises(measure.MeasureError):
        measure.peak_to_peak_tail([1, 2, 3], 10)
    with pytest.raises(measure.MeasureError):
        measure.peak_to_peak_tail([1, float("nan"), 3], 3)


def test_agreement_of_a_known_pair():
    cycles = np.arange(40)
    reference = 20e-12 * np.exp(-cycles / 5)
    model = 20e-12 * np.exp(-cycles / 4)
    expected = np.max(np.abs(model - reference)) / 20e-12
    assert measure.agreement_share(reference, model, 20e-12) == pytest.approx(expected)
    assert measure.agreement_share(model, reference, 20e-12) == pytest.approx(expected)
    assert measure.agreement_share(reference, reference + 4e-12, -20e-12) == pytest.approx(0.2)


def test_agreement_needs_matching_finite_responses():
    with pytest.raises(measure.MeasureError):
        measure.agreement_share([1.0, 2.0], [1.0], 1.0)
    with pytest.raises(measure.MeasureError):
        measure.agreement_share([1.0, float("nan")], [1.0, 2.0], 1.0)
    with pytest.raises(measure.MeasureError):
        measure.agreement_share([1.0], [1.0], 0.0)
