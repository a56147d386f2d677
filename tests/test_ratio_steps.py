import numpy as np
import pytest

from benches import model_bench

CYCLE_S = 1 / model_bench.REFERENCE_HZ
WINDOW_CYCLES = 500


def step_log(sequence, latencies, start_ratio=20):
    """Log of ratio writes every WINDOW_CYCLES cycles, each taking effect on div_m and on the DCO
    period its latency in cycles after the write (None for a write that never does)."""
    cycles = WINDOW_CYCLES * len(sequence)
    time_s = np.arange(cycles) * CYCLE_S
    ratio = np.full(cycles, start_ratio, dtype=float)
    present = start_ratio
    for index, (value, latency) in enumerate(zip(sequence, latencies)):
        first = index * WINDOW_CYCLES
        if latency is not None:
            present = value
            ratio[first + latency:] = present
        else:
            ratio[first:] = present
    writes = [index * WINDOW_CYCLES * CYCLE_S for index in range(len(sequence))]
    log = {"time_s": time_s, "period_ps": 1e12 / (ratio * model_bench.REFERENCE_HZ),
           "error_ps": np.zeros(cycles), "div_m": (ratio - 16) / 2}
    return log, writes


def test_settling_counts_from_the_write():
    log, writes = step_log([22, 20], [120, 45])
    settle, slips, failed = model_bench.ratio_steps(log, [22, 20], writes)
    assert settle == pytest.approx([120 * CYCLE_S, 45 * CYCLE_S], abs=1e-12)
    assert slips == 0 and failed == 0


def test_settling_in_the_other_order():
    log, writes = step_log([18, 20], [30, 140])
    settle, _, _ = model_bench.ratio_steps(log, [18, 20], writes)
    assert settle == pytest.approx([30 * CYCLE_S, 140 * CYCLE_S], abs=1e-12)


def test_write_without_a_new_modulus_fails_for_its_whole_window():
    log, writes = step_log([22, 24], [60, None])
    settle, _, failed = model_bench.ratio_steps(log, [22, 24], writes)
    assert failed == 1
    assert settle[1] == pytest.approx((WINDOW_CYCLES - 1) * CYCLE_S + CYCLE_S)


def test_a_slip_in_one_window_is_counted_once():
    log, writes = step_log([22, 20], [40, 40])
    log["error_ps"][WINDOW_CYCLES + 100:WINDOW_CYCLES + 104] = 300.0
    _, slips, _ = model_bench.ratio_steps(log, [22, 20], writes)
    assert slips == 1


def test_write_times_that_do_not_match_the_sequence_fail():
    log, writes = step_log([22, 20], [40, 40])
    with pytest.raises(model_bench.BenchError, match="1 write times for 2"):
        model_bench.ratio_steps(log, [22, 20], writes[:1])


def test_ratio_lines_mark_every_write():
    lines = model_bench.ratio_lines([22, 24])
    assert lines == ["mark", "write 1 22", f"wait_ns {model_bench.RATIO_DWELL_NS}",
                     "mark", "write 1 24", f"wait_ns {model_bench.RATIO_DWELL_NS}"]
