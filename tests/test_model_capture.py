import numpy as np
import pytest

from benches import model_bench
from benches.block_fits import BenchError

STEPS = (5, 10, 20)
PART_S = 4e-6
SAMPLE_S = 0.1e-6


def capture_log(slips=(), unlocked=()):
    """Log of a capture run with one mark at 0 and one at the end of each part. slips holds
    (step index, part, error in ps) put in the middle of that part; unlocked holds (step index,
    part) whose last 2 us lose the lock flag."""
    parts = 4 * len(STEPS)
    time = np.arange(0, parts * PART_S + SAMPLE_S / 2, SAMPLE_S)
    error = np.full(time.size, 3.0)
    locked = np.ones(time.size)
    for index, part, value in slips:
        middle = (4 * index + part + 0.5) * PART_S
        error[np.argmin(np.abs(time - middle))] = value
    for index, part in unlocked:
        end = (4 * index + part + 1) * PART_S
        locked[(time > end - 1.5e-6) & (time < end)] = 0
    marks = [0.0] + [(k + 1) * PART_S for k in range(parts)]
    return {"time_s": time, "error_ps": error, "locked": locked}, marks


def test_every_step_clean():
    log, marks = capture_log()
    assert model_bench.capture_result(log, marks, STEPS) == {
        "capture_range_mhz": "20", "capture_slips": 0, "capture_clean_mhz": "20"}


def test_slips_of_the_largest_step_and_the_largest_clean_step():
    log, marks = capture_log(slips=[(2, 0, 250.0), (2, 3, -250.0)])
    assert model_bench.capture_result(log, marks, STEPS) == {
        "capture_range_mhz": "20", "capture_slips": 2, "capture_clean_mhz": "10"}


def test_slip_threshold_is_one_output_period():
    log, marks = capture_log(slips=[(1, 1, 150.0), (2, 2, 210.0)])
    result = model_bench.capture_result(log, marks, STEPS)
    assert result["capture_slips"] == 1 and result["capture_clean_mhz"] == "10"


def test_range_ends_at_the_first_step_that_does_not_relock():
    log, marks = capture_log(slips=[(0, 2, 300.0)], unlocked=[(1, 3)])
    assert model_bench.capture_result(log, marks, STEPS) == {
        "capture_range_mhz": "5", "capture_slips": 1, "capture_clean_mhz": "0"}


def test_missing_mark_fails():
    log, marks = capture_log()
    with pytest.raises(BenchError):
        model_bench.capture_result(log, marks[:-1], STEPS)


def test_part_without_cycles_fails():
    log, marks = capture_log()
    keep = (log["time_s"] < 4 * PART_S) | (log["time_s"] >= 5 * PART_S)
    log = {key: value[keep] for key, value in log.items()}
    with pytest.raises(BenchError):
        model_bench.capture_result(log, marks, STEPS)
