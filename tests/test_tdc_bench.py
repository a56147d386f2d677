import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import tdc_bench  # noqa: E402


# SYNTHETIC TRANSFERS

def ideal(step=1.0, first=30, last=50, per_code=4):
    """Every code from first to last, per_code samples each, delays one step / per_code apart."""
    codes = np.repeat(np.arange(first, last + 1), per_code)
    delays = np.arange(codes.size) * step / per_code
    return delays, codes


def test_ideal_transfer_has_unit_width_and_no_gaps():
    delays, codes = ideal(step=1.5)
    mean, widths = tdc_bench.code_widths(delays, codes)
    assert mean == pytest.approx(1.5)
    assert max(widths.values()) / mean == pytest.approx(1.0)
    assert tdc_bench.missing_codes(codes) == []
    assert tdc_bench.monotonic(delays, codes) == 1


def test_missing_code_is_found_and_has_zero_width():
    delays, codes = ideal()
    codes = np.where(codes == 40, 41, codes)
    assert tdc_bench.missing_codes(codes) == [40]
    _, widths = tdc_bench.code_widths(delays, codes)
    assert widths[40] == pytest.approx(0.0)
    assert widths[41] == pytest.approx(2.0)


def test_wide_code_is_twice_the_mean():
    # code 36 holds for 8 samples instead of 4; codes 31-49 are inner and span 20 steps
    delays, codes = ideal(first=30, last=50)
    codes = np.concatenate([codes[codes < 36], [36] * 8, codes[codes > 36]])
    delays = np.arange(codes.size) / 4
    mean, widths = tdc_bench.code_widths(delays, codes)
    assert widths[36] == pytest.approx(2.0)
    assert widths[36] / mean == pytest.approx(2.0 / (20 / 19), rel=1e-6)
    assert max(widths, key=widths.get) == 36


def test_swapped_pair_is_not_monotonic():
    delays, codes = ideal()
    swapped = codes.copy()
    swapped[[20, 24]] = swapped[[24, 20]]
    assert tdc_bench.monotonic(delays, swapped) == 0
    assert tdc_bench.monotonic(delays, codes) == 1


def test_fall_back_after_a_boundary_is_not_monotonic():
    delays = np.arange(6.0)
    assert tdc_bench.monotonic(delays, [38, 39, 40, 35, 41, 42]) == 0


def test_saturated_codes_are_not_missing():
    codes = [0, 0, 0, 20, 21, 22, 72, 72]
    assert tdc_bench.missing_codes(codes) == []
    codes = [0, 20, 23, 72]
    assert tdc_bench.missing_codes(codes) == [21, 22]


def test_edges_sit_halfway_between_samples():
    edges = tdc_bench.code_edges([0.0, 1.0, 2.0, 3.0], [10, 10, 11, 12])
    assert edges == {11: pytest.approx(1.5), 12: pytest.approx(2.5)}


# BAD INPUT

@pytest.mark.parametrize("delays, codes", [
    ([], []),
    ([1.0], [3]),
    ([0.0, 1.0, 2.0], [1, 2]),
    ([0.0, 1.0, 1.0], [1, 2, 3]),
    ([0.0, 2.0, 1.0], [1, 2, 3]),
    ([0.0, 1.0, 2.0], [1, 2.5, 3]),
    ([0.0, np.nan, 2.0], [1, 2, 3]),
    ([0.0, 1.0, 2.0], ["1", "x", "3"]),
])
def test_garbled_transfer_raises(delays, codes):
    with pytest.raises(tdc_bench.BenchError):
        tdc_bench.monotonic(delays, codes)
    with pytest.raises(tdc_bench.BenchError):
        tdc_bench.code_widths(delays, codes)


def test_empty_or_saturated_codes_raise():
    with pytest.raises(tdc_bench.BenchError):
        tdc_bench.missing_codes([])
    with pytest.raises(tdc_bench.BenchError):
        tdc_bench.missing_codes([0, 0, 72])


def test_too_few_codes_for_a_width_raise():
    with pytest.raises(tdc_bench.BenchError):
        tdc_bench.code_widths([0.0, 1.0, 2.0], [5, 5, 6])
