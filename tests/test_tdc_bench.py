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
    codes = [0, 0, 0, 20, 21, 22, 74, 74]
    assert tdc_bench.missing_codes(codes) == []
    codes = [0, 20, 23, 74]
    assert tdc_bench.missing_codes(codes) == [21, 22]


@pytest.mark.parametrize("coarse, fine, error", [
    (4, 5, 0), (4, 0, -5), (4, 9, 4), (4, 10, 5), (5, 1, 4), (3, 8, -5), (1, 3, -26), (7, 10, 29),
])
def test_code_is_the_decoded_error_plus_a_constant(coarse, fine, error):
    assert tdc_bench.decode(coarse, fine) == error
    assert tdc_bench.code({"nc": coarse, "nf": fine}) == error + 37


def test_saturated_codes_are_the_empty_and_full_lines():
    assert tdc_bench.code({"nc": 0, "nf": 0}) == 0
    assert tdc_bench.code({"nc": 8, "nf": 10}) == tdc_bench.FULL_CODE == 74


def test_fine_bits_cover_ten_taps():
    assert tdc_bench.FINE_BITS == [f"f{bit}" for bit in range(9, -1, -1)]


@pytest.mark.parametrize("result", [{"nc": 4}, {"nf": 5}, {}])
def test_code_without_a_count_fails(result):
    with pytest.raises(KeyError):
        tdc_bench.code(result)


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
        tdc_bench.missing_codes([0, 0, 74])


def test_too_few_codes_for_a_width_raise():
    with pytest.raises(tdc_bench.BenchError):
        tdc_bench.code_widths([0.0, 1.0, 2.0], [5, 5, 6])


# LOOP GAIN AT THE LOCK POINT

TAU = 8.0
RESIDUES = np.linspace(0.3, 7.8, 7)


def straight(gain, offset=0.0):
    return RESIDUES.tolist(), (gain * RESIDUES + offset).tolist()


def test_gain_of_eight_is_the_designed_loop():
    loop = tdc_bench.mismatch_loop([straight(8.0)], TAU)
    seed = loop["seeds"][0]
    assert seed["error"] == pytest.approx(1.0)
    assert seed["lock_residue_ps"] == pytest.approx(5.5)
    # the z-domain loop at d = 2 with alpha = 1/8, beta = 1/256
    assert loop["bandwidth_min_mhz"] == pytest.approx(9.50, abs=0.01)
    assert loop["bandwidth_max_mhz"] == pytest.approx(9.50, abs=0.01)
    assert loop["peaking_max_db"] == pytest.approx(1.64, abs=0.01)


def test_delay_is_two_cycles():
    assert tdc_bench.LOOP_DELAY == 2
    at_one = tdc_bench.mismatch_loop([straight(8.0)], TAU, delay=1)
    assert at_one["bandwidth_max_mhz"] < 9.3


@pytest.mark.parametrize("gain, offset, error", [(16.0, 0.0, 2.0), (4.0, 16.0, 0.5), (11.0, 0.0, 1.375)])
def test_error_is_the_local_gain_over_eight(gain, offset, error):
    value, _, local = tdc_bench.lock_gain_error(*straight(gain, offset), TAU)
    assert value == pytest.approx(error)
    assert local == pytest.approx(gain)


def test_offset_moves_the_lock_residue_by_its_sign():
    # D = 0 is the middle of gaps 5 and 6 tau_c, 44 ps
    _, early, _ = tdc_bench.lock_gain_error(*straight(8.0, 16.0), TAU)
    _, late, _ = tdc_bench.lock_gain_error(*straight(8.0, -16.0), TAU)
    assert early == pytest.approx(3.5)
    assert late == pytest.approx(7.5)


def test_local_gain_not_the_bin_average():
    # gain 12 below 4 ps and 4 above: the bin averages 8 but D = 0, gaps 40 to 48 ps, sits on the
    # steep part
    residues = [0.0, 1.0, 2.0, 3.0, 4.0, 6.0, 8.0]
    gaps = [0.0, 12.0, 24.0, 36.0, 48.0, 56.0, 64.0]
    error, residue, local = tdc_bench.lock_gain_error(residues, gaps, TAU)
    assert local == pytest.approx(12.0)
    assert error == pytest.approx(1.5)
    assert residue == pytest.approx(11.0 / 3.0)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_seeds_are_picked_in_either_order(order):
    transfers = [straight(6.0), straight(11.0)]
    low = tdc_bench.mismatch_loop([transfers[0]], TAU)
    high = tdc_bench.mismatch_loop([transfers[1]], TAU)
    loop = tdc_bench.mismatch_loop([transfers[index] for index in order], TAU)
    assert low["bandwidth_min_mhz"] < high["bandwidth_min_mhz"]
    assert low["peaking_max_db"] > high["peaking_max_db"]
    assert loop["bandwidth_min_mhz"] == pytest.approx(low["bandwidth_min_mhz"])
    assert loop["bandwidth_max_mhz"] == pytest.approx(high["bandwidth_max_mhz"])
    assert loop["peaking_max_db"] == pytest.approx(low["peaking_max_db"])


def test_end_segment_is_extended_a_little_only():
    # 0.1 tau_c is 0.8 ps of residue here
    residues, gaps = straight(8.0)
    assert tdc_bench.residue_at(residues, gaps, gaps[0] - 4.0, TAU) == pytest.approx(residues[0] - 0.5)
    assert tdc_bench.residue_at(residues, gaps, gaps[-1] + 4.0, TAU) == pytest.approx(residues[-1] + 0.5)
    with pytest.raises(tdc_bench.BenchError):
        tdc_bench.residue_at(residues, gaps, gaps[0] - 8.0, TAU)
    with pytest.raises(tdc_bench.BenchError):
        tdc_bench.residue_at(residues, gaps, gaps[-1] + 8.0, TAU)


def test_largest_root_known_values():
    # the saturation gear, alpha = 1 and beta = 1/8, at d = 1 and d = 2
    assert tdc_bench.largest_root(1.0, 1 / 8, 1) == pytest.approx(1.07, abs=0.005)
    assert tdc_bench.largest_root(1.0, 1 / 8, 2) == pytest.approx(1.21, abs=0.005)
    assert tdc_bench.largest_root(1 / 8, 1 / 256, 2) < 1.0


def test_unstable_loop_fails():
    with pytest.raises(tdc_bench.BenchError):
        tdc_bench.mismatch_loop([straight(48.0)], TAU)


@pytest.mark.parametrize("residues, gaps", [
    ([], []),
    ([1.0], [8.0]),
    ([0.0, 4.0, 8.0], [0.0, 32.0]),
    ([0.0, 4.0, 4.0], [0.0, 32.0, 64.0]),
    ([0.0, 4.0, 8.0], [64.0, 32.0, 0.0]),
    ([0.0, np.nan, 8.0], [0.0, 32.0, 64.0]),
    ([0.0, 4.0, 8.0], ["0", "x", "64"]),
    ([0.0, 1.0, 2.0], [0.0, 8.0, 16.0]),
])
def test_garbled_amplifier_transfer_fails(residues, gaps):
    with pytest.raises(tdc_bench.BenchError):
        tdc_bench.mismatch_loop([(residues, gaps)], TAU)


def test_no_seed_or_no_tau_fails():
    with pytest.raises(tdc_bench.BenchError):
        tdc_bench.mismatch_loop([], TAU)
    for tau in (0.0, -8.0, np.nan):
        with pytest.raises(tdc_bench.BenchError):
            tdc_bench.lock_gain_error(*straight(8.0), tau)


def test_mismatch_report_prints_the_figures():
    lines = tdc_bench.mismatch_report([straight(8.0)], TAU)
    figures = dict(line.split(" = ") for line in lines if not line.startswith("#"))
    assert float(figures["bandwidth_mismatch_max_mhz"]) == pytest.approx(9.50, abs=0.01)
    assert float(figures["peaking_mismatch_db"]) == pytest.approx(1.64, abs=0.01)


def test_mismatch_report_without_a_rising_transfer_gives_no_figure():
    residues, gaps = straight(8.0)
    gaps = np.array(gaps, dtype=float)
    gaps[-1] = gaps[-2] - 5.0
    lines = tdc_bench.mismatch_report([(residues, gaps)], TAU)
    assert len(lines) == 1 and lines[0].startswith("# no bandwidth under mismatch")
    assert not any("bandwidth_mismatch" in line and " = " in line for line in lines)
