import numpy as np
import pytest

from benches import block_fits, model_bench

PS = 1e-12
TAU_C = 10.0 * PS


def uniform_tdc(offset_s, origin_s=43.0 * PS, first_fine=1):
    """Coarse count 4 from origin_s, eight fine steps a bin from first_fine, saturating at 10."""
    position = (offset_s - origin_s) / TAU_C
    bin_index = int(np.floor(position))
    step = int((position - bin_index) * 8)
    return 4 + bin_index, min(first_fine + step, 10)


def sweep(origin_s=43.0 * PS, first_fine=1):
    offsets = [4 * TAU_C + index * TAU_C / 16 + 0.1 * PS for index in range(16)]
    codes = [uniform_tdc(offset, origin_s, first_fine) for offset in offsets]
    return offsets, [code[0] for code in codes], [code[1] for code in codes]


# TDC TABLE

def test_origin_and_steps_of_a_uniform_tdc():
    table = block_fits.tdc_table(*sweep(), TAU_C)
    assert table["origin_count"] == 4
    assert table["origin_ps"] == pytest.approx(43.0, abs=10.0 / 32 + 0.01)
    assert [segment[2] for segment in table["segments"]] == list(range(1, 9))
    assert [segment[1] for segment in table["segments"]] == [0] * 8


def test_lock_offset_of_a_uniform_tdc():
    table = block_fits.tdc_table(*sweep(), TAU_C)
    assert block_fits.lock_offset(table) == pytest.approx(43.0 + 4.5 * 10.0 / 8, abs=10.0 / 16)


def test_lock_offset_of_a_line_without_the_residue_lag():
    # fine count 5, which reads D = 0, comes one step later in each bin
    table = block_fits.tdc_table(*sweep(first_fine=0), TAU_C)
    assert block_fits.lock_offset(table) == pytest.approx(43.0 + 5.5 * 10.0 / 8, abs=10.0 / 16)


def test_lock_offset_moves_with_the_tdc():
    early = block_fits.lock_offset(block_fits.tdc_table(*sweep(41.0 * PS), TAU_C))
    late = block_fits.lock_offset(block_fits.tdc_table(*sweep(45.0 * PS), TAU_C))
    assert late - early == pytest.approx(4.0, abs=10.0 / 16)


def test_table_reproduces_the_sweep():
    offsets, coarse, fine = sweep()
    table = block_fits.tdc_table(offsets, coarse, fine, TAU_C)
    for offset, count, fine_count in zip(offsets, coarse, fine):
        assert block_fits.tdc_code(table, offset / PS) == (count, fine_count)


def test_fine_offset_keeps_its_gap():
    # a fine line that starts each bin at count 5 reads D = 0 only at the start of bin 4
    table = block_fits.tdc_table(*sweep(first_fine=5), TAU_C)
    codes = {block_fits.tdc_code(table, table["origin_ps"] + residue)[1]
             for residue in np.arange(0.05, 10.0, 0.1)}
    assert codes == {5, 6, 7, 8, 9, 10}


def test_sweep_without_a_coarse_step_fails():
    offsets = [4 * TAU_C + index * TAU_C / 32 for index in range(16)]
    with pytest.raises(block_fits.BenchError):
        block_fits.tdc_table(offsets, [4] * 16, list(range(16)), TAU_C)


# DCO TABLE

def known_table(curvature):
    return {"top_s": 95 * PS, "curvature": curvature, "fine_s": 0.1 * PS,
            "band_s": [2.8 * PS * 2 ** bit for bit in range(7)]}


def measured(table, codes):
    return [block_fits.fit_period(table, band, fine) for band, fine in codes]


@pytest.mark.parametrize("curvature", [0.0, 2.4e8, -1.0e8])
def test_dco_fit_recovers_the_curvature(curvature):
    truth = known_table(curvature)
    bits = measured(truth, [(127 - (1 << bit), 63) for bit in range(7)])
    ends = measured(truth, [(89, 0), (89, 63)])
    codes = [(89, 31), (63, 31), (64, 31), (95, 31), (96, 31)]
    table, errors = block_fits.fit_dco(truth["top_s"], bits, 89, ends,
                                        list(zip(measured(truth, codes), codes)))
    assert table["curvature"] == pytest.approx(curvature, abs=1e6)
    assert table["fine_s"] == pytest.approx(0.1 * PS, rel=1e-3)
    assert max(abs(error) for error in errors) < 0.05


def test_solve_load():
    assert block_fits.solve_load(100 * PS + 2e8 * (100 * PS) ** 2, 2e8) == pytest.approx(100 * PS)
    assert block_fits.solve_load(50 * PS, 0.0) == pytest.approx(50 * PS)


def test_lsb_rises_with_curvature():
    flat = block_fits.lsb_hz(known_table(0.0), 89, 5e9)
    curved = block_fits.lsb_hz(known_table(2.4e8), 89, 5e9)
    assert flat == pytest.approx(0.1 * PS * 25e18, rel=1e-6)
    assert curved > flat


# MODEL FROM THE LOOP BENCH'S FITS

LOOP_FIT = {"band": 87, "f_center": 5.0e9, "code_center": 31, "hz_per_lsb": 2.4e6, "step_s": 1.1e-12,
            "lock_s": 40e-12, "tau_c_s": 8.8e-12, "divider_delay_s": 41e-12}


def table_of(values):
    return {"top_s": values["dco_top_period_ps"] * PS, "curvature": 0.0,
            "fine_s": values["dco_fine_step_ps"] * PS,
            "band_s": [step * PS for step in values["dco_band_step_ps"]]}


def test_loop_fit_model_runs_at_the_fitted_frequency():
    table = table_of(model_bench.loop_fit_parameters(LOOP_FIT))
    assert 1 / block_fits.fit_period(table, 87, 31) == pytest.approx(5.0e9, rel=1e-9)
    slower = 1 / block_fits.fit_period(table, 87, 30)
    assert 5.0e9 - slower == pytest.approx(2.4e6, rel=0.01)


def test_loop_fit_model_reads_zero_at_the_lock_offset():
    values = model_bench.loop_fit_parameters(LOOP_FIT)
    segments = values["tdc_segments"]
    table = {"origin_ps": values["tdc_origin_ps"], "origin_count": values["tdc_origin_count"],
             "tau_ps": values["tdc_tau_c_ps"],
             "segments": [tuple(segments[index:index + 3]) for index in range(0, len(segments), 3)]}
    assert block_fits.tdc_code(table, 40.0) == (4, 5)
    assert block_fits.tdc_code(table, 40.0 + 1.1) == (4, 6)
    assert block_fits.tdc_code(table, 40.0 - 1.1) == (4, 4)
    assert values["tdc_saturation_fine"] == [0, 10]


def test_loop_fit_model_with_a_step_of_exactly_an_eighth_bin():
    # the ss_hot fit with the arm from n3b: 12.3434 ps over 8 steps of 1.542925 ps
    values = model_bench.loop_fit_parameters(dict(LOOP_FIT, step_s=1.542925e-12, tau_c_s=12.3434e-12))
    starts = values["tdc_segments"][0::3]
    assert values["tdc_segment_count"] == 8
    assert max(starts) < values["tdc_tau_c_ps"] - 1.0
    values = model_bench.loop_fit_parameters(dict(LOOP_FIT, step_s=1.5e-12, tau_c_s=12.3434e-12))
    assert values["tdc_segment_count"] == 9
