import numpy as np
import pytest

from benches import dco_bench, measure, refrx_bench

WEIGHTS = np.array([23.0, 47.5, 95.0, 191.0, 380.0, 765.0, 1530.0])
POLY = np.array([90e-12, 0.11e-12, 4e-18, 2e-22])
PARAMS = np.concatenate([WEIGHTS, POLY])


def bench_points():
    """Codes of a bench run: fine ends, each bit alone and carries into bits 1 to 6."""
    codes = [(127, 63), (127, 0), (0, 0), (0, 62)]
    codes += [(1 << bit, 0) for bit in range(7)]
    codes += [((1 << bit) - 1, 62) for bit in range(1, 7)]
    return [band for band, _ in codes], [fine for _, fine in codes]


# OVERLAP

def test_overlap_of_known_bands():
    assert dco_bench.overlap_lsb(5.010e9, 5.000e9, 2e6) == pytest.approx(5.0)


def test_gap_between_bands_is_negative():
    assert dco_bench.overlap_lsb(4.990e9, 5.000e9, 2e6) == pytest.approx(-5.0)


def test_overlap_takes_the_lower_band_top_first():
    low_top, high_bottom = 5.030e9, 5.000e9
    assert dco_bench.overlap_lsb(low_top, high_bottom, 3e6) > 0
    assert dco_bench.overlap_lsb(high_bottom, low_top, 3e6) < 0


def test_overlap_rejects_garbage():
    with pytest.raises(dco_bench.BenchError):
        dco_bench.overlap_lsb(float("nan"), 5e9, 2e6)
    with pytest.raises(dco_bench.BenchError):
        dco_bench.overlap_lsb(5.01e9, 5e9, 0.0)


def test_model_overlap_of_a_binary_carry():
    # the carry 63 -> 64 takes out w6 and puts in w0..w5, 28.5 fine units less load
    step = WEIGHTS[6] - WEIGHTS[:6].sum()
    overlap, band_step = dco_bench.band_checks(PARAMS, [63])
    assert band_step[0] == pytest.approx(step, rel=0.02)
    assert overlap[0] == pytest.approx(62 - step, rel=0.02)


# BAND WEIGHT FIT

def test_code_load_counts_clear_bits_and_off_units():
    assert dco_bench.code_load(127, 63, WEIGHTS) == pytest.approx(0.0)
    assert dco_bench.code_load(127, 0, WEIGHTS) == pytest.approx(63.0)
    assert dco_bench.code_load(126, 63, WEIGHTS) == pytest.approx(WEIGHTS[0])
    assert dco_bench.code_load(63, 63, WEIGHTS) == pytest.approx(WEIGHTS[6])
    assert dco_bench.code_load(0, 63, WEIGHTS) == pytest.approx(WEIGHTS.sum())


def test_fit_recovers_unequal_weights_in_order():
    bands, fines = bench_points()
    periods = dco_bench.model_period(bands, fines, PARAMS)
    fit = dco_bench.fit_bands(bands, fines, periods)
    assert fit["weights"] == pytest.approx(WEIGHTS, rel=1e-4)
    assert fit["poly"] == pytest.approx(POLY, rel=1e-3)


def test_fit_of_swapped_band_order_does_not_match():
    bands, fines = bench_points()
    swapped = [int(f"{band:07b}"[::-1], 2) for band in bands]
    periods = dco_bench.model_period(swapped, fines, PARAMS)
    fit = dco_bench.fit_bands(bands, fines, periods)
    assert not np.allclose(fit["weights"], WEIGHTS, rtol=0.05)


def test_fit_sees_a_factor_of_two():
    bands, fines = bench_points()
    doubled = PARAMS.copy()
    doubled[6] *= 2
    fit = dco_bench.fit_bands(bands, fines, dco_bench.model_period(bands, fines, doubled))
    assert fit["weights"][6] == pytest.approx(2 * WEIGHTS[6], rel=1e-3)
    assert fit["weights"][:6] == pytest.approx(WEIGHTS[:6], rel=1e-3)


def test_model_lsb_of_a_straight_curve():
    params = np.concatenate([WEIGHTS, [100e-12, 0.1e-12, 0.0, 0.0]])
    load = dco_bench.code_load(127, 31, WEIGHTS)
    period = 100e-12 + 0.1e-12 * load
    assert dco_bench.model_lsb(params, 127, 31) == pytest.approx(0.1e-12 / period ** 2)


def test_fit_rejects_short_or_garbled_input():
    with pytest.raises(dco_bench.BenchError):
        dco_bench.fit_bands([], [], [])
    bands, fines = bench_points()
    periods = dco_bench.model_period(bands, fines, PARAMS)
    periods[3] = np.nan
    with pytest.raises(dco_bench.BenchError):
        dco_bench.fit_bands(bands, fines, periods)
    with pytest.raises(dco_bench.BenchError):
        dco_bench.fit_bands(bands[:5], fines[:5], periods[:5])


# DIVIDER COUNTS

def test_expected_counts_of_the_step_sequence():
    expected = dco_bench.expected_counts(dco_bench.STEP_SEQUENCE)
    assert expected == [None, 16, 18, 20, 22, 24, 22, 20, 18, 16]


def test_count_check_on_synthetic_edges():
    period = 100e-12
    expected = dco_bench.expected_counts(dco_bench.STEP_SEQUENCE)
    counts = [14] + expected[1:]
    counts[5] = 26
    ck = np.arange(0, sum(counts) + 5) * period + 3e-12
    fb = np.concatenate([[0.0], np.cumsum(counts) * period]) + 20e-12
    measured = measure.counts_between(ck, fb)
    assert list(measured) == counts
    assert dco_bench.count_errors(measured, expected) == [5]


def test_count_check_catches_a_cycle_early_modulus():
    expected = dco_bench.expected_counts(dco_bench.STEP_SEQUENCE)
    early = [16] + expected[2:] + [16]
    assert len(dco_bench.count_errors(early, expected)) == 8


def test_count_check_rejects_empty_or_mismatched():
    with pytest.raises(dco_bench.BenchError):
        dco_bench.count_errors([], [])
    with pytest.raises(dco_bench.BenchError):
        dco_bench.count_errors([16, 18], [None, 16, 18])
    with pytest.raises(dco_bench.BenchError):
        dco_bench.count_errors([16], [None])


def test_step_schedule_splits_each_change_to_one_machine():
    values = dco_bench.STEP_SEQUENCE
    early, late = dco_bench.ratio_schedule(values, dco_bench.LATE_STEPS)
    assert [a ^ b for a, b in zip(early, late)] == values
    for edge in range(1, len(values)):
        moved = (early[edge] != early[edge - 1], late[edge] != late[edge - 1])
        if values[edge] != values[edge - 1]:
            assert moved == ((False, True) if edge in dco_bench.LATE_STEPS else (True, False))
        else:
            assert moved == (False, False)


# FREQUENCY

def test_clock_frequency_is_read_after_the_start():
    early = np.arange(0.0, dco_bench.READ_START_S, 250e-12)
    late = dco_bench.READ_START_S + 3e-12 + np.arange(dco_bench.FREQ_RISES + 3) * 200e-12
    edges = np.concatenate([early, late])
    assert dco_bench.clock_frequency(edges) == pytest.approx(5e9)
    assert dco_bench.clock_frequency(edges[:early.size + dco_bench.FREQ_RISES]) is None


# SETTLING

LSB_HZ = 3e6


def settling_edges(start_hz, start_tau_s, step_hz, step_tau_s, f0=5.0e9, f1=5.07e9, dt=0.2e-12):
    """Rising edges of a clock at f0 + start_hz e^(-t/tau), then at f1 + step_hz e^(-(t-t_step)/tau)."""
    time = np.arange(0.0, dco_bench.SETTLE_STOP_S, dt)
    after = time >= dco_bench.SETTLE_STEP_AT_S
    frequency = np.where(after, f1 + step_hz * np.exp(-(time - dco_bench.SETTLE_STEP_AT_S) / step_tau_s),
                         f0 + start_hz * np.exp(-time / start_tau_s))
    phase = np.cumsum(frequency) * dt
    cycles = np.arange(1, int(phase[-1]))
    return np.interp(cycles, phase, time)


def settle_time(amplitude_hz, tau_s):
    return tau_s * np.log(abs(amplitude_hz) / (dco_bench.SETTLE_TOLERANCE_LSB * LSB_HZ))


def test_settling_of_known_exponentials():
    edges = settling_edges(-12e6, 0.5e-9, 6e6, 0.3e-9)
    start = dco_bench.segment_settling(edges, 0.0, dco_bench.SETTLE_STEP_AT_S, LSB_HZ)
    step = dco_bench.segment_settling(edges, dco_bench.SETTLE_STEP_AT_S, dco_bench.SETTLE_STOP_S, LSB_HZ)
    window_s = dco_bench.SETTLE_WINDOW_RISES / 5e9
    assert start["settle_s"] == pytest.approx(settle_time(12e6, 0.5e-9), abs=0.3 * window_s)
    assert step["settle_s"] == pytest.approx(settle_time(6e6, 0.3e-9), abs=0.3 * window_s)
    assert start["settled_from_s"] == pytest.approx(start["settle_s"] - window_s / 2, abs=0.3e-9)
    assert start["reference_hz"] == pytest.approx(5.0e9, rel=1e-5)
    assert step["reference_hz"] == pytest.approx(5.07e9, rel=1e-5)

    # the window centred nearest t holds the exponential's mean over that window
    rises = dco_bench.SETTLE_WINDOW_RISES
    middles = (edges[rises:] + edges[:-rises]) / 2
    for moment, value in start["error_lsb"].items():
        index = int(np.argmin(np.abs(middles - moment)))
        begin, end = edges[index], edges[index + rises]
        mean = -12e6 * 0.5e-9 * (np.exp(-begin / 0.5e-9) - np.exp(-end / 0.5e-9)) / (end - begin)
        assert value == pytest.approx(mean / LSB_HZ, rel=0.02, abs=0.005)
    assert start["error_lsb"][1e-9] < -0.5


def test_settling_keeps_the_sign_and_scales_with_the_lsb():
    edges = settling_edges(8e6, 0.5e-9, -8e6, 0.5e-9)
    start = dco_bench.segment_settling(edges, 0.0, dco_bench.SETTLE_STEP_AT_S, LSB_HZ)
    step = dco_bench.segment_settling(edges, dco_bench.SETTLE_STEP_AT_S, dco_bench.SETTLE_STOP_S, LSB_HZ)
    assert start["error_lsb"][1e-9] > 0 > step["error_lsb"][1e-9]
    wide = dco_bench.segment_settling(edges, 0.0, dco_bench.SETTLE_STEP_AT_S, 2 * LSB_HZ)
    assert wide["error_lsb"][1e-9] == pytest.approx(start["error_lsb"][1e-9] / 2)
    assert wide["settle_s"] < start["settle_s"]


def test_settled_clock_reads_zero():
    edges = settling_edges(0.0, 1e-9, 0.0, 1e-9)
    start = dco_bench.segment_settling(edges, 0.0, dco_bench.SETTLE_STEP_AT_S, LSB_HZ)
    assert start["settle_s"] == 0.0
    assert all(abs(value) < 0.01 for value in start["error_lsb"].values())


def test_settling_that_never_ends_fails():
    edges = settling_edges(-12e6, 4e-9, 0.0, 1e-9)
    with pytest.raises(dco_bench.BenchError):
        dco_bench.segment_settling(edges, 0.0, dco_bench.SETTLE_STEP_AT_S, LSB_HZ)


def test_settling_rejects_garbled_input():
    edges = settling_edges(-12e6, 0.5e-9, 6e6, 0.3e-9)
    with pytest.raises(dco_bench.BenchError):
        dco_bench.segment_settling(edges, 0.0, dco_bench.SETTLE_STEP_AT_S, 0.0)
    with pytest.raises(dco_bench.BenchError):
        dco_bench.segment_settling(edges, 0.0, dco_bench.SETTLE_STEP_AT_S, float("nan"))
    with pytest.raises(dco_bench.BenchError):
        dco_bench.segment_settling(edges[::-1], 0.0, dco_bench.SETTLE_STEP_AT_S, LSB_HZ)
    with pytest.raises(dco_bench.BenchError):
        dco_bench.segment_settling(edges[:5], 0.0, dco_bench.SETTLE_STEP_AT_S, LSB_HZ)
    with pytest.raises(dco_bench.BenchError):
        dco_bench.segment_settling([], 0.0, dco_bench.SETTLE_STEP_AT_S, LSB_HZ)
    with pytest.raises(dco_bench.BenchError):
        dco_bench.window_frequencies(edges, rises=3)


def test_band_step_source_moves_only_the_changed_bits():
    text = dco_bench.step_sources(0b0110011, 0b0110100, 31, 6e-9)
    lines = {line.split()[0]: line for line in text.splitlines()}
    for bit in (0, 1, 2):
        assert "PWL" in lines[f"Vband{bit}"]
    for bit in (3, 4, 5, 6):
        assert "PWL" not in lines[f"Vband{bit}"]
    # bit 0 was set and clears, bit 2 was clear and sets
    assert lines["Vband0"].split("PWL(")[1].split()[1] == "{vdd}"
    assert lines["Vband0"].rstrip(")").split()[-1] == "{0}"
    assert lines["Vband2"].split("PWL(")[1].split()[1] == "{0}"
    assert lines["Vband2"].rstrip(")").split()[-1] == "{vdd}"
    assert sum("PWL" in line for line in text.splitlines()) == 3


# OUTPUT BUFFER AND DIVIDER DELAY

def trapezoid(period, high, edge, cycles, step=0.25e-12, vdd=0.7):
    """Clock rising at k * period with linear edges of `edge` (0-100%) and `high` at the top."""
    time = np.arange(0.0, cycles * period, step)
    phase = time % period
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - high) / edge, 0, 1)
    return time, vdd * (rise - fall)


def test_outbuf_duty_and_edges_of_a_known_clock():
    time, clock = trapezoid(200e-12, 80e-12, 10e-12, 8)
    result = {"time": time, "clk_out": clock, "start_s": 150e-12}
    figures = dco_bench.outbuf_figures(result, 0.7)
    assert figures["duty"] == pytest.approx(0.40, abs=0.002)
    assert figures["rise_s"] == pytest.approx(8e-12, abs=0.3e-12)
    assert figures["fall_s"] == pytest.approx(8e-12, abs=0.3e-12)


def test_outbuf_tells_rise_from_fall():
    time, clock = trapezoid(200e-12, 120e-12, 20e-12, 8)
    figures = dco_bench.outbuf_figures({"time": time, "clk_out": clock, "start_s": 150e-12}, 0.7)
    assert figures["duty"] == pytest.approx(0.60, abs=0.002)


def test_outbuf_fails_without_edges():
    time = np.arange(0.0, 1e-9, 1e-12)
    with pytest.raises(dco_bench.BenchError):
        dco_bench.outbuf_figures({"time": time, "clk_out": np.zeros_like(time), "start_s": 0.0}, 0.7)


def test_fb_delay_from_the_last_ck_edge():
    ck = np.arange(0, 40) * 100e-12
    fb = np.array([1600e-12 + 42e-12, 3600e-12 + 42e-12])
    assert dco_bench.fb_delays(ck, fb) == pytest.approx([42e-12, 42e-12])
    with pytest.raises(dco_bench.BenchError):
        dco_bench.fb_delays(ck + 1e-9, np.array([0.5e-9]))


# RECEIVER

def ramp_clock(vdd=0.7):
    """One rise over 10 ps and one fall over 30 ps, both linear."""
    time = np.arange(0.0, 400e-12, 0.1e-12)
    value = np.interp(time, [0, 100e-12, 110e-12, 250e-12, 280e-12, 400e-12], [0, 0, vdd, vdd, 0, 0])
    return time, value


def test_edge_times_of_known_ramps():
    time, value = ramp_clock()
    assert refrx_bench.edge_times(time, value, 0.7, True) == pytest.approx([8e-12], abs=0.2e-12)
    assert refrx_bench.edge_times(time, value, 0.7, False) == pytest.approx([24e-12], abs=0.2e-12)


def test_edge_times_of_a_flat_line_are_empty():
    time = np.arange(0.0, 100e-12, 1e-12)
    assert refrx_bench.edge_times(time, np.zeros_like(time), 0.7, True).size == 0


def test_reference_source_has_a_rise_per_cycle():
    points = np.array(refrx_bench.reference_pwl(0.7, cycles=3).split(), dtype=float).reshape(-1, 2)
    assert np.all(np.diff(points[:, 0]) >= 0)
    rises = [time for (time, level), (_, previous) in zip(points[1:], points[:-1]) if level > previous]
    assert len(rises) == 4
    assert np.diff(rises) == pytest.approx(np.full(3, 4e-9))
