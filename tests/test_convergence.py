import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import convergence, tdc_bench  # noqa: E402


def conversion(residue_ps, gap_ps, nc=4, nf=4):
    return {"nc": nc, "nf": nf,
            "edges": {"res_a": 100e-12, "res_b": (100 + residue_ps) * 1e-12,
                      "amp_a": 300e-12, "amp_b": None if gap_ps is None else (300 + gap_ps) * 1e-12}}


def test_largest_differences_against_the_reference():
    results = {"reference": [conversion(5.0, 40.0), conversion(2.0, 16.0, nf=2)],
               "half_step": [conversion(5.1, 40.4), conversion(1.8, 15.0, nf=3)]}
    figures = convergence.differences(results)
    assert figures["half_step_residue_delta_ps"] == pytest.approx(0.2)
    assert figures["half_step_gap_delta_ps"] == pytest.approx(1.0)
    assert figures["half_step_code_delta"] == 1


def test_difference_is_the_same_in_both_orders():
    first = {"reference": [conversion(5.0, 40.0)], "tight_chgtol": [conversion(5.3, 42.0)]}
    second = {"reference": [conversion(5.3, 42.0)], "tight_chgtol": [conversion(5.0, 40.0)]}
    one, two = convergence.differences(first), convergence.differences(second)
    assert one["tight_chgtol_residue_delta_ps"] == pytest.approx(two["tight_chgtol_residue_delta_ps"])
    assert one["tight_chgtol_residue_delta_ps"] == pytest.approx(0.3)
    assert one["tight_chgtol_gap_delta_ps"] == pytest.approx(2.0)


def test_lost_edge_fails():
    results = {"reference": [conversion(5.0, 40.0)], "half_step": [conversion(5.0, None)]}
    with pytest.raises(tdc_bench.BenchError):
        convergence.differences(results)


def test_short_run_fails():
    results = {"reference": [conversion(5.0, 40.0), conversion(2.0, 16.0)],
               "half_step": [conversion(5.0, 40.0)]}
    with pytest.raises(tdc_bench.BenchError):
        convergence.differences(results)


def test_study_points_sit_past_the_middle_boundary_and_mid_bin():
    delays = {"tau_c": 16e-12, "start_tap": 20e-12, "stop_clock": 20e-12}
    offsets = tdc_bench.sweep_offsets(delays)
    points = convergence.study_points(delays)
    middle = len(offsets) // 2
    assert points == pytest.approx([offsets[middle + 1], offsets[middle + 8]])
