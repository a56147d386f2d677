import time
from pathlib import Path

import numpy as np
import pytest

from benches import block_fits, measure, model_bench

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


FIT_CODES = ([(127, 63)] + [(127 - (1 << bit), 63) for bit in range(7)]
             + [(89, 0), (89, 63), (89, 31), (63, 31), (64, 31), (95, 31), (96, 31)])


@pytest.mark.parametrize("curvature", [0.0, 2.4e8, -1.0e8, 1.4e9])
def test_dco_fit_recovers_the_table(curvature):
    truth = known_table(curvature)
    table, errors = block_fits.fit_dco(FIT_CODES, measured(truth, FIT_CODES))
    assert table["curvature"] == pytest.approx(curvature, abs=2e6)
    assert table["fine_s"] == pytest.approx(0.1 * PS, rel=2e-3)
    assert table["band_s"] == pytest.approx(truth["band_s"], rel=2e-3)
    assert max(abs(error) for error in errors) < 0.05


def test_dco_fit_follows_a_band_whose_loads_do_not_add():
    # band 83 runs 2 ps slower than its bit loads add up to; its own ends pull the fit there
    truth = known_table(2.4e8)
    codes = FIT_CODES + [(83, 0), (83, 63)]
    periods = measured(truth, codes)
    periods[-2:] = [period + 2 * PS for period in periods[-2:]]
    table, _ = block_fits.fit_dco(codes, periods)
    without, _ = block_fits.fit_dco(FIT_CODES, measured(truth, FIT_CODES))
    for fine, period in zip((0, 63), periods[-2:]):
        assert abs(block_fits.fit_period(table, 83, fine) - period) < \
            abs(block_fits.fit_period(without, 83, fine) - period)


def test_dco_fit_errors_in_lsb_have_their_sign():
    truth = known_table(2.4e8)
    periods = measured(truth, FIT_CODES)
    periods[FIT_CODES.index((95, 31))] += 0.3 * PS
    _, errors = block_fits.fit_dco(FIT_CODES, periods)
    assert errors[FIT_CODES.index((95, 31))] > 0.5


def test_dco_fit_without_the_top_code_fails():
    truth = known_table(0.0)
    with pytest.raises(block_fits.BenchError, match="top code"):
        block_fits.fit_dco(FIT_CODES[1:], measured(truth, FIT_CODES[1:]))


def test_dco_fit_with_too_few_reads_fails():
    truth = known_table(0.0)
    codes = FIT_CODES[:8]
    with pytest.raises(block_fits.BenchError, match="at least 9"):
        block_fits.fit_dco(codes, measured(truth, codes))


def test_dco_fit_at_the_end_of_its_scan_fails():
    truth = known_table(2.0e10)
    with pytest.raises(block_fits.BenchError, match="end of its scan|no DCO table"):
        block_fits.fit_dco(FIT_CODES, measured(truth, FIT_CODES))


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


# DCO CODE RUNS

CASES = Path(__file__).resolve().parent / "cases"


def test_code_run_is_read_from_four_ns():
    # 120 ps periods until 3.89 ns, then 100 ps; fb 41 ps after ck edges 14 and 34
    reading = block_fits.read_code(CASES / "dco_code_settling.txt", 0.7)
    assert reading["period_s"] == pytest.approx(100 * PS, rel=1e-9)
    assert reading["delays"] == pytest.approx([41 * PS, 41 * PS], rel=1e-9)
    assert reading["reads"] == pytest.approx([14.7, 14.7], rel=1e-9)


def test_code_run_counts_from_the_first_fb_edge_after_a_ck_edge():
    # the fb crossing at 19 ps comes before any ck edge and would add a count of 15
    assert block_fits.read_code(CASES / "dco_code_settling.txt", 0.7)["counts"] == [20]


def test_code_run_averages_an_even_count_of_periods():
    reading = block_fits.read_code(CASES / "dco_code_alternating.txt", 0.7)
    assert reading["period_s"] == pytest.approx(98.5 * PS, rel=1e-9)
    assert reading["counts"] == [] and reading["reads"] == []


def test_code_run_too_short_for_the_read_fails():
    with pytest.raises(block_fits.BenchError, match="4 ck edges after 4 ns"):
        block_fits.read_code(CASES / "dco_code_short.txt", 0.7)


def test_garbled_code_run_fails():
    with pytest.raises(measure.MeasureError):
        block_fits.read_code(CASES / "dco_code_garbled.txt", 0.7)
    with pytest.raises(measure.MeasureError):
        block_fits.read_code(CASES / "dco_code_missing.txt", 0.7)


# TDC SWEEP IN CHUNKS

def conversions(offsets):
    return [{"offset": offset, "nc": 4, "nf": index} for index, offset in enumerate(offsets)]


def test_sweep_chunks_keep_the_offsets_in_order():
    offsets = [index * PS for index in range(18)]
    chunks = block_fits.sweep_chunks(offsets, 3)
    assert [len(chunk) for chunk in chunks] == [6, 6, 6]
    assert [offset for chunk in chunks for offset in chunk] == offsets
    assert [len(chunk) for chunk in block_fits.sweep_chunks(offsets, 4)] == [5, 5, 4, 4]


def test_joined_sweep_is_in_offset_order():
    offsets = [index * PS for index in range(18)]
    chunks = block_fits.sweep_chunks(offsets, 3)
    joined = block_fits.joined_sweep(chunks, [conversions(chunk) for chunk in chunks])
    assert [item["offset"] for item in joined] == offsets


@pytest.mark.parametrize("spoil", ["short", "long", "swapped", "chunk_missing"])
def test_joined_sweep_with_a_wrong_run_fails(spoil):
    offsets = [index * PS for index in range(18)]
    chunks = block_fits.sweep_chunks(offsets, 3)
    results = [conversions(chunk) for chunk in chunks]
    if spoil == "short":
        results[1] = results[1][:-1]
    elif spoil == "long":
        results[2] = results[2] + conversions([18 * PS])
    elif spoil == "swapped":
        results[0], results[1] = results[1], results[0]
    else:
        results = results[:2]
    with pytest.raises(block_fits.BenchError):
        block_fits.joined_sweep(chunks, results)


def test_sweep_chunks_beyond_the_offsets_fail():
    with pytest.raises(block_fits.BenchError):
        block_fits.sweep_chunks([1 * PS, 2 * PS], 3)
    with pytest.raises(block_fits.BenchError):
        block_fits.sweep_chunks([1 * PS, 2 * PS], 0)


# FITS WITH FAKE RUNS

ORIGIN_PS = 43.0
END_SCALE = {0.0: 0.97, 25.0: 1.0, 100.0: 1.06}


class FakeRuns:
    """Runs that answer from a known DCO table and a uniform TDC, and note what was run."""

    def __init__(self, curvature=2.4e8):
        self.table = known_table(curvature)
        self.temperatures = []
        self.lines = []
        self.chunks = []
        self.swept = []

    def run_code(self, folder, header, netlist, code, temperature_c, guess_s, step_s):
        self.temperatures.append(temperature_c)
        period = block_fits.fit_period(self.table, *code) * END_SCALE[temperature_c]
        return {"period_s": period, "delays": [41 * PS], "counts": [20], "reads": [14.7]}, 1.0

    def run_sweep(self, folder, header, netlist, bands, temperature_c, guesses_s, step_s):
        self.temperatures.append(temperature_c)
        self.swept.append(list(bands))
        periods = [block_fits.fit_period(self.table, band, block_fits.READ_FINE) for band in bands]
        return [period * END_SCALE[temperature_c] for period in periods], 3.0

    def line_delays(self, folder, header, netlist):
        self.lines.append(Path(folder).name)
        return {"tau_c": TAU_C, "start_tap": 20 * PS, "stop_clock": 7 * PS}, 1.0

    def tdc_transient(self, folder, header, netlist, offsets_s):
        index = int(Path(folder).name.removeprefix("sweep"))
        self.chunks.append(index)
        # the first chunk finishes last
        time.sleep(0.2 if index == 0 else 0.0)
        results = []
        for offset in offsets_s:
            count = 4 + int(np.floor((offset - ORIGIN_PS * PS) / TAU_C))
            fine = min(1 + int(((offset - ORIGIN_PS * PS) / TAU_C % 1) * 8), 10)
            count = min(max(count, 0), 8)
            results.append({"offset": offset, "nc": count, "nf": fine, "settle": 1.2e-9})
        return results, 2.0


def fake_runs(monkeypatch, runs):
    monkeypatch.setattr(block_fits, "run_code", runs.run_code)
    monkeypatch.setattr(block_fits, "run_sweep", runs.run_sweep)
    monkeypatch.setattr(block_fits.tdc_bench, "line_delays", runs.line_delays)
    monkeypatch.setattr(block_fits.tdc_bench, "tdc_transient", runs.tdc_transient)
    return runs


def fake_fits(monkeypatch, tmp_path, temperature_ends, band_reads=True):
    runs = fake_runs(monkeypatch, FakeRuns())
    fit = block_fits.fit_blocks(tmp_path, CASES / "noise_header_plain.spice", CASES / "noise_ring_stage.sp",
                                temperature_ends=temperature_ends, band_reads=band_reads)
    return fit, runs


def test_fits_from_runs_side_by_side(monkeypatch, tmp_path):
    fit, runs = fake_fits(monkeypatch, tmp_path, True)
    assert fit["table"]["curvature"] == pytest.approx(2.4e8, abs=1e6)
    assert fit["table"]["fine_s"] == pytest.approx(0.1 * PS, rel=1e-3)
    offsets = [code[0] for code in fit["tdc"]["codes"]]
    assert len(offsets) == 18 and offsets == sorted(offsets)
    assert sorted(runs.chunks) == list(range(block_fits.SWEEP_CHUNKS))
    assert fit["tdc"]["lock_ps"] == pytest.approx(ORIGIN_PS + 4.5 * 10.0 / 8, abs=10.0 / 16)
    assert sorted(set(runs.temperatures)) == [0.0, 25.0, 100.0]
    assert sorted(runs.lines) == ["tau_0", "tau_100", "tau_fit"]
    # each end over the period at 25 C, interpolated between the ends
    at_fit = 0.97 + (1.06 - 0.97) * 0.25
    assert fit["dco_temperature"]["cold"] == pytest.approx([0.97 / at_fit] * 5, rel=1e-9)
    assert fit["dco_temperature"]["hot"] == pytest.approx([1.06 / at_fit] * 5, rel=1e-9)
    sweeps = len(runs.swept)
    assert block_fits.CPU == {"dco": len(runs.temperatures) - sweeps + 3.0 * sweeps, "tdc": 1.0 + 2.0 * 3,
                              "tau_ends": 2.0}
    values = model_bench.model_parameters(fit)
    assert values["dco_cold_ratio"] == pytest.approx([0.97 / at_fit] * 5)
    assert values["tdc_tau_hot_ratio"] == 1.0


def test_fits_read_every_band_of_the_table_in_sweeps(monkeypatch, tmp_path):
    fit, runs = fake_fits(monkeypatch, tmp_path, True)
    low, high = block_fits.table_bands(fit["table"], 25.0)
    assert [band for part in runs.swept for band in part] == list(range(low, high + 1))
    assert max(len(part) for part in runs.swept) == block_fits.SWEEP_BANDS
    reads = fit["band_reads"]
    assert reads["first"] == low and reads["fine"] == block_fits.READ_FINE
    truth = [block_fits.fit_period(runs.table, band, block_fits.READ_FINE) for band in range(low, high + 1)]
    assert reads["periods"] == pytest.approx(truth, rel=1e-12)
    # the known table's LSB: 0.1 ps times 1 + 2 k L, a line in the band's period
    assert sorted(reads["lsb_reads"]) == sorted({low, (low + high) // 2, high, fit["band5"]})
    lsb_truth = [0.1 * PS * (1 + 2 * runs.table["curvature"] * block_fits.load(runs.table, band, 31.5))
                 for band in range(low, high + 1)]
    assert reads["lsb_s"] == pytest.approx(lsb_truth, rel=1e-4)
    values = model_bench.model_parameters(fit)
    assert values["dco_read_first_band"] == low and values["dco_read_count"] == high - low + 1
    assert values["dco_read_period_ps"] == pytest.approx([period * 1e12 for period in truth], rel=1e-12)
    assert values["dco_read_lsb_ps"] == pytest.approx([lsb * 1e12 for lsb in lsb_truth], rel=1e-4)


def test_fits_without_band_reads_leave_the_model_on_its_law(monkeypatch, tmp_path):
    fit, runs = fake_fits(monkeypatch, tmp_path, False, band_reads=False)
    assert runs.swept == [] and fit["band_reads"] is None
    values = model_bench.model_parameters(fit)
    assert values["dco_read_count"] == 0 and values["dco_read_period_ps"] == []
    assert values["dco_read_lsb_ps"] == []


def test_fits_without_the_temperature_ends(monkeypatch, tmp_path):
    fit, runs = fake_fits(monkeypatch, tmp_path, False, band_reads=False)
    assert set(runs.temperatures) == {25.0}
    assert runs.lines == ["tau_fit"]
    assert fit["temperature_ends"] is False
    assert fit["tau_cold_s"] is None and fit["dco_temperature"]["cold"] is None
    values = model_bench.model_parameters(fit)
    assert values["dco_cold_ratio"] == [1.0] * 5 and values["dco_hot_ratio"] == [1.0] * 5
    assert values["tdc_tau_cold_ratio"] == 1.0 and values["tdc_tau_hot_ratio"] == 1.0
    assert values["dco_top_period_ps"] == pytest.approx(95.0, rel=1e-6)
    assert block_fits.CPU["tau_ends"] == 0.0


def test_fits_hand_the_dco_table_on_once(monkeypatch, tmp_path):
    handed = []
    fake_runs(monkeypatch, FakeRuns())
    lanes = block_fits.Lanes(2)
    try:
        fit = block_fits.fit_blocks(tmp_path, CASES / "noise_header_plain.spice", CASES / "noise_ring_stage.sp",
                                    temperature_ends=False, lanes=lanes,
                                    dco_done=handed.append)
    finally:
        lanes.close()
    assert len(handed) == 1
    dco = handed[0]
    assert dco["band5"] == fit["band5"] and dco["table"] == fit["table"] and dco["fit_c"] == 25.0


# LANES

def test_lanes_start_the_lowest_rank_first():
    lanes = block_fits.Lanes(1)
    started = []
    gate = __import__("threading").Event()
    first = lanes.submit(5, lambda: gate.wait(5))
    jobs = [lanes.submit(rank, started.append, name)
            for rank, name in ((2, "late"), (0, "first"), (1, "second"), (0, "first again"))]
    gate.set()
    first.result()
    for job in jobs:
        job.result()
    lanes.close()
    assert started == ["first", "first again", "second", "late"]


def test_lanes_run_no_more_than_their_width():
    import threading
    lanes = block_fits.Lanes(3)
    lock, running, most = threading.Lock(), [0], [0]

    def job():
        with lock:
            running[0] += 1
            most[0] = max(most[0], running[0])
        time.sleep(0.05)
        with lock:
            running[0] -= 1

    jobs = [lanes.submit(0, job) for _ in range(10)]
    for item in jobs:
        item.result()
    lanes.close()
    assert most[0] == 3


def test_lanes_pass_a_failure_on_and_cancel_on_close():
    import threading
    lanes = block_fits.Lanes(1)
    gate = threading.Event()

    def broken():
        raise block_fits.BenchError("ngspice failed")

    failed = lanes.submit(0, broken)
    with pytest.raises(block_fits.BenchError, match="ngspice failed"):
        failed.result()
    held = lanes.submit(0, gate.wait, 5)
    waiting = lanes.submit(0, time.sleep, 0)
    threading.Timer(0.1, gate.set).start()
    lanes.close()
    assert held.done() and waiting.cancelled()
    with pytest.raises(block_fits.BenchError):
        block_fits.Lanes(0)


def test_short_code_run_tells_the_period_it_showed():
    with pytest.raises(block_fits.ShortRun) as error:
        block_fits.read_code(CASES / "dco_code_short.txt", 0.7)
    assert error.value.period_s == pytest.approx(100 * PS, rel=1e-9)


def test_short_code_run_goes_again_longer(monkeypatch, tmp_path):
    stops = []

    def deck(folder, name, header, netlist, code, temperature_c, guess_s, step_s):
        stops.append(guess_s)

    def read(path, vdd):
        if len(stops) == 1:
            raise block_fits.ShortRun("4 ck edges after 4 ns", 300 * PS)
        return {"period_s": 300 * PS}

    monkeypatch.setattr(block_fits, "code_deck", deck)
    monkeypatch.setattr(block_fits, "read_code", read)
    monkeypatch.setattr(block_fits.spice, "run", lambda folder, name: 5.0)
    reading, cpu = block_fits.run_code(tmp_path, CASES / "noise_header_plain.spice", None, (63, 63), 25.0,
                                       250 * PS, 1.5 * PS)
    assert stops == [250 * PS, pytest.approx(390 * PS)]
    assert reading["period_s"] == 300 * PS and cpu == 10.0


def test_code_run_short_twice_fails(monkeypatch, tmp_path):
    def read(path, vdd):
        raise block_fits.ShortRun("0 ck edges after 4 ns", None)

    monkeypatch.setattr(block_fits, "code_deck", lambda *args: None)
    monkeypatch.setattr(block_fits, "read_code", read)
    monkeypatch.setattr(block_fits.spice, "run", lambda folder, name: 5.0)
    with pytest.raises(block_fits.ShortRun):
        block_fits.run_code(tmp_path, CASES / "noise_header_plain.spice", None, (63, 63), 25.0, 250 * PS, 1.5 * PS)


def test_fits_read_the_fitted_band_at_its_fine_ends(monkeypatch, tmp_path):
    runs = FakeRuns()
    codes = []

    def run_code(folder, header, netlist, code, temperature_c, guess_s, step_s):
        codes.append((Path(folder).parent.name, tuple(code)))
        return runs.run_code(folder, header, netlist, code, temperature_c, guess_s, step_s)

    fake_runs(monkeypatch, runs)
    monkeypatch.setattr(block_fits, "run_code", run_code)
    fit = block_fits.fit_blocks(tmp_path, CASES / "noise_header_plain.spice", CASES / "noise_ring_stage.sp",
                                temperature_ends=False)
    band5 = fit["band5"]
    read = {code for _, code in codes}
    assert (band5, 0) in read and (band5, 63) in read
    checked = {code[0] for folder, code in codes if folder == "check" and code[1] == 0}
    locked = {code for folder, code in codes if folder == "lock"}
    assert locked == (set() if band5 in checked else {(band5, 0), (band5, 63)})


# BAND READS

def test_sweep_plan_reads_the_first_band_from_four_ns_and_the_others_after_their_settling():
    starts, steps, stop = block_fits.sweep_plan([200 * PS, 190 * PS, 180 * PS])
    span = block_fits.SWEEP_PERIODS + block_fits.SPARE_PERIODS
    assert starts[0] == pytest.approx(4e-9)
    assert steps == pytest.approx([4e-9 + span * 200 * PS, 4e-9 + span * 390 * PS + 1.0e-9])
    assert starts[1:] == pytest.approx([step + 1.0e-9 for step in steps])
    assert stop == pytest.approx(starts[2] + span * 180 * PS)


def test_sweep_sources_step_only_the_bits_that_change():
    text = block_fits.sweep_sources([55, 56, 57], 31, [5e-9, 8e-9], 2)
    lines = {line.split()[0]: line for line in text.splitlines()}
    # 55 -> 56 clears bits 0 to 2 and sets bit 3; 56 -> 57 sets bit 0
    assert lines["Vband0"] == ("Vband0 band0 0 PWL(0 {vdd} 5.000000e-09 {vdd} 5.020000e-09 0 "
                               "8.000000e-09 0 8.020000e-09 {vdd})")
    assert lines["Vband3"].startswith("Vband3 band3 0 PWL(0 0 5.000000e-09 0 5.020000e-09 {vdd}")
    assert lines["Vband4"] == "Vband4 band4 0 {vdd}" and lines["Vband6"] == "Vband6 band6 0 0"
    assert lines["Vfine30"].endswith("{vdd}") and lines["Vfine31"].endswith(" 0")
    with pytest.raises(block_fits.BenchError, match="step times"):
        block_fits.sweep_sources([55, 56, 57], 31, [5e-9], 2)


def square_wave(path, segments, stop_s, vdd=0.7):
    """ck as a square wave whose period is segments[k][1] from segments[k][0] on."""
    times, values, now, level = [0.0], [0.0], 0.0, 0.0
    while now < stop_s:
        period = [seg_period for seg_start, seg_period in segments if seg_start <= now][-1]
        now += period / 2
        level = vdd - level
        times += [now - 1 * PS, now]
        values += [vdd - level, level]
    Path(path).write_text("time v(ck)\n" + "".join(f"{t:.15e} {v:g}\n" for t, v in zip(times, values)))


def test_sweep_reads_each_band_after_its_step(tmp_path):
    path = tmp_path / "sweep.txt"
    square_wave(path, [(0.0, 200 * PS), (5.5e-9, 190 * PS), (8.4e-9, 180 * PS)], 11.5e-9)
    periods = block_fits.read_sweep(path, 0.7, [4e-9, 7.0e-9, 9.9e-9], [5.5e-9, 8.4e-9])
    assert periods == pytest.approx([200 * PS, 190 * PS, 180 * PS], rel=1e-9)


def test_sweep_read_that_runs_into_the_next_step_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    # four periods from 4 ns end at 4.8 ns, after the step at 4.7 ns
    square_wave(path, [(0.0, 200 * PS), (4.7e-9, 190 * PS)], 7.0e-9)
    with pytest.raises(block_fits.BenchError, match="band 0 of the sweep"):
        block_fits.read_sweep(path, 0.7, [4e-9, 5.7e-9], [4.7e-9])


def test_garbled_sweep_fails():
    with pytest.raises(measure.MeasureError):
        block_fits.read_sweep(CASES / "dco_code_garbled.txt", 0.7, [4e-9], [])


@pytest.mark.parametrize("fit_c, bands", [(25.0, (60, 111)), (0.0, (62, 111)), (100.0, (52, 111))])
def test_table_bands_cover_the_search_at_0_c_and_the_fit_temperature(fit_c, bands):
    # 95 ps + 2.8 ps a band below 127 + 0.1 ps a fine unit off: the low guard (273.5 ps at code 62)
    # and the high guard (151.7 ps at code 0) at the fit temperature, and at 0 C, where the period
    # is shorter by the drift the search allows for
    assert block_fits.table_bands(known_table(0.0), fit_c) == bands


def test_read_steps_in_lsb_with_their_sign():
    table = known_table(0.0)
    periods = [block_fits.fit_period(table, band, 31) for band in range(60, 66)]
    periods[2] += 0.3 * PS
    reads = {"first": 60, "fine": 31, "periods": periods, "lsb_s": [0.1 * PS] * 5 + [0.2 * PS]}
    steps, errors = block_fits.read_steps(table, reads)
    # band 61 to 62 clears bit 0 and sets bit 1: 28 LSB, here 3 LSB less to the slow read
    assert steps == pytest.approx({60: 28.0, 61: 25.0, 62: 31.0, 63: 28.0, 64: 28.0}, abs=1e-6)
    assert errors[62] == pytest.approx(3.0, abs=1e-6) and errors[60] == pytest.approx(0.0, abs=1e-6)
    with pytest.raises(block_fits.BenchError):
        block_fits.read_steps(table, dict(reads, periods=[periods[0]], lsb_s=[0.1 * PS]))
    with pytest.raises(block_fits.BenchError):
        block_fits.read_steps(table, dict(reads, lsb_s=[0.1 * PS] * 5 + [0.0]))


def test_band_lsbs_follow_a_quadratic_in_the_period_through_the_reads():
    periods = [200 * PS + index * 5 * PS for index in range(9)]
    lsb = [60e-15 + 0.01 * (period - 200 * PS) + 40 * (period - 200 * PS) ** 2 / PS for period in periods]
    reads = {40: lsb[0], 44: lsb[4], 48: lsb[8]}
    assert block_fits.band_lsbs(list(range(40, 49)), periods, reads) == pytest.approx(lsb, rel=1e-9)
    # through two reads, a line
    line = block_fits.band_lsbs(list(range(40, 49)), periods, {40: 60e-15, 48: 64e-15})
    assert line == pytest.approx([60e-15 + 0.5e-15 * index for index in range(9)], rel=1e-9)


@pytest.mark.parametrize("reads", [{40: 60e-15}, {40: 60e-15, 50: 62e-15}, {40: 60e-15, 44: -1e-15}])
def test_band_lsbs_without_two_good_reads_in_the_table_fail(reads):
    with pytest.raises(block_fits.BenchError):
        block_fits.band_lsbs(list(range(40, 49)), [200 * PS + index * PS for index in range(9)], reads)


@pytest.mark.parametrize("band, level", [(55, 3), (47, 4), (63, 6), (126, 0), (0, 0), (95, 5)])
def test_carry_level_is_the_lowest_clear_bit(band, level):
    assert block_fits.carry_level(band) == level


def test_carry_level_of_the_top_band_fails():
    with pytest.raises(block_fits.BenchError):
        block_fits.carry_level(127)


@pytest.mark.parametrize("order", [1, -1])
def test_carry_spread_takes_the_widest_level(order):
    steps = dict(list({23: 33.6, 39: 29.2, 55: 25.4, 15: 39.6, 47: 26.6, 40: 24.0, 42: 23.0}.items())[::order])
    assert block_fits.carry_spread(steps) == (pytest.approx(13.0), 4)
