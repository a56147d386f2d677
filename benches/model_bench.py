#!/usr/bin/env python3
import argparse
import os
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import measure, noise_sources, spice, tdc_bench  # noqa: E402
from benches.block_fits import (AMPLIFIER_GAIN, CPU, DIV_M, REFERENCE_HZ, TARGET_HZ,  # noqa: E402
                                BenchError, Lanes, band_for, carry_spread, code_for, fit_blocks, lsb_hz,
                                read_steps, tdc_code)
from model import loop_response, noise, parameters, response  # noqa: E402

REFERENCE_PS = 1e12 / REFERENCE_HZ
RATIO = 20
CODE_LOW, CODE_HIGH = 8, 54

# LOOP DESIGN
ALPHA, BETA, LOOP_DELAY = 1 / 8, 1 / 256, 2
FALLBACK_BETA = BETA / 4     # the filter's fallback gear
JITTER_LIMIT_PS = 5.0
NOISE_SEED = 17

# MODEL RUNS
LOCK_TIMEOUT_NS = 20e6     # cold start, 12.3 ms at ff_cold with a band table of 83 entries
HOLD_NS = 20e3
SINE_PS = 5.0
# The fallback tones are two coarse steps at the corner's tau_c. At d = 2 the error transfer peaks at
# 1.37, so the error stays inside the coarse range of +-4 tau_c and the saturation gear stays off,
# and the quantiser sees the same amplitude in steps at every corner.
SINE_FALLBACK_STEPS = 2.0
SINE_MHZ = (0.5, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 12, 14, 17, 20, 25, 30, 40)
RATIO_DWELL_NS = 2000
RATIO_SEQUENCE = (22, 24, 22, 20, 18, 16, 18, 20)
SETTLE_TOLERANCE_HZ = 1e6
SETTLE_AVERAGE_CYCLES = 8
RAMP_NS = 1e6
RAMP_RATIOS = (16, 18, 22, 24)   # ramps of their own; the ramp group's ratio steps end at RATIO
COUNT_ERROR_WINDOW = 8192
# The band search counts at N = 16 whatever the ratio, so one skew of the DCO serves every ramp.
COUNT_ERROR_HZ = RATIO * REFERENCE_HZ / COUNT_ERROR_WINDOW
PRESET_PERCENT = (0.2, 0.5, 1.0, 2.0)
PRESET_NS = 30e3
CAPTURE_MHZ = (5, 10, 20, 40, 80, 160)
CAPTURE_NS = 20e3
HOLD_LSB_HZ = 4e6           # largest fine LSB at 5.0 GHz that the DCO may have
HOLD_CYCLES = 10000
DITHER_WINDOW = 64

# NOISE BUDGET
# Every jitter the bench prints is an estimate: device noise from the noise sources' .noise and
# ISF runs, quantisation and dither from the fits, carried through the loop's transfers. The
# limit cycle comes from a noiseless model run in lock and is a deterministic part, added to the
# random part in quadrature for jitter_ps. spur_dbc is the largest line of that limit cycle
# from 1 MHz to f_ref / 2; a line at f_ref itself is zero in the model, which holds the word
# for whole reference periods.
NOISE_HOLD_CYCLES = 8192
PLOT_BAND_HZ = (1e4, REFERENCE_HZ / 2)

LOG_COLUMNS = ("time_ps", "error_ps", "locked", "cal_fail", "band", "fine", "div_m",
               "temperature_c", "period_ps", "reference_ps", "word")


class NotLocked(BenchError):
    """The model never locked, so the group has nothing to measure; its rows go unmeasured."""


# MODEL PARAMETERS

def model_parameters(fit, jitter=(0.0, 0.0)):
    table, tdc = fit["table"], fit["tdc"]
    reference_ps, walk_ps = jitter
    temperature = fit["dco_temperature"]
    if fit["temperature_ends"]:
        ratios = {"dco_cold_ratio": temperature["cold"], "dco_hot_ratio": temperature["hot"],
                  "tdc_tau_cold_ratio": fit["tau_cold_s"] / fit["tau_c_s"],
                  "tdc_tau_hot_ratio": fit["tau_hot_s"] / fit["tau_c_s"]}
    else:
        # Fits without the 0 and 100 C runs serve a model run at the fit temperature alone, where
        # the model's temperature terms are exactly 1 whatever the ratios.
        points = len(temperature["ghz"])
        ratios = {"dco_cold_ratio": [1.0] * points, "dco_hot_ratio": [1.0] * points,
                  "tdc_tau_cold_ratio": 1.0, "tdc_tau_hot_ratio": 1.0}
    # fits without band reads leave the model on its law in every band
    reads = fit.get("band_reads") or {"first": 0, "fine": 31, "periods": [], "lsb_s": []}
    return {
        "fit_temperature_c": fit["fit_c"],
        "dco_top_period_ps": table["top_s"] * 1e12,
        "dco_band_step_ps": [step * 1e12 for step in table["band_s"]],
        "dco_fine_step_ps": table["fine_s"] * 1e12,
        "dco_curvature_per_ps": table["curvature"] * 1e-12,
        "dco_read_first_band": reads["first"],
        "dco_read_count": len(reads["periods"]),
        "dco_read_fine_units": reads["fine"],
        "dco_read_period_ps": [period * 1e12 for period in reads["periods"]],
        "dco_read_lsb_ps": [lsb * 1e12 for lsb in reads["lsb_s"]],
        "dco_temperature_ghz": temperature["ghz"],
        "dco_cold_ratio": ratios["dco_cold_ratio"],
        "dco_hot_ratio": ratios["dco_hot_ratio"],
        "dco_jitter_ps": walk_ps / np.sqrt(RATIO),
        "divider_delay_ps": fit["divider_delay_s"] * 1e12,
        "divider_latch_periods": fit["divider_latch_periods"],
        "tdc_tau_c_ps": tdc["tau_ps"],
        "tdc_tau_cold_ratio": ratios["tdc_tau_cold_ratio"],
        "tdc_tau_hot_ratio": ratios["tdc_tau_hot_ratio"],
        "tdc_origin_ps": tdc["origin_ps"],
        "tdc_origin_count": tdc["origin_count"],
        "tdc_lock_ps": tdc["lock_ps"],
        "tdc_settle_ps": tdc["settle_ps"],
        "tdc_saturation_fine": [tdc["low_fine"], tdc["high_fine"]],
        "tdc_segment_count": len(tdc["segments"]),
        "tdc_segments": [value for segment in tdc["segments"] for value in segment],
        "reference_jitter_ps": reference_ps,
    }


# The divider's latch closes when mod2 rises, about 5.3 DCO periods before the end of a count in
# the tt runs, and holds div_m for the next count. The loop bench's fits hold no such figure.
LATCH_PERIODS = 5.3


# MODEL BUILD AND RUNS

def build_model(folder, rtl=ROOT / "rtl"):
    folder = Path(folder)
    # the parameter package goes first, ahead of the models that import it
    package = ROOT / "model" / "model_params.sv"
    sources = [str(package)] + sorted(str(path) for path in (ROOT / "model").glob("*.sv")
                                      if path != package)
    sources += sorted(str(path) for path in Path(rtl).glob("*.sv"))
    obj = folder / "obj"
    if obj.exists():
        shutil.rmtree(obj)
    result = subprocess.run(["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint",
                             "-Wno-style", "-j", "2", "--top-module", "model_harness", "-Mdir",
                             str(obj), *sources], capture_output=True, text=True)
    (folder / "build.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"Verilator build failed, see {folder / 'build.log'}")
    return obj / "Vmodel_harness"


def run_model(binary, folder, name, params_path, lines):
    folder = Path(folder)
    scenario = folder / f"{name}.scn"
    scenario.write_text("\n".join(lines + ["finish"]) + "\n")
    log = folder / f"{name}.log"
    result = subprocess.run([str(binary), f"+model_params={params_path}", f"+scenario={scenario}",
                             f"+log={log}"], capture_output=True, text=True, cwd=folder)
    (folder / f"{name}.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "$finish" not in result.stdout + result.stderr:
        raise BenchError(f"model run {name} failed, see {folder / (name + '.out')}")
    return read_log(log)


def read_log(path):
    try:
        rows = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: {error}") from error
    if rows.shape[0] < 2 or rows.shape[1] != len(LOG_COLUMNS):
        raise BenchError(f"{path}: {rows.shape[0]} rows of {rows.shape[1]} columns")
    columns = {name: rows[:, index] for index, name in enumerate(LOG_COLUMNS)}
    columns["time_s"] = columns["time_ps"] * 1e-12
    return columns


def cold_start(temperature_c, fallback=False, seed=0, count_error_hz=0.0, ratio=RATIO):
    """Scenario lines from reset to lock at the given temperature, which is the corner's own
    (the fit temperature) for every run but the ramps."""
    lines = [f"seed {seed}", f"temperature {temperature_c:g}"]
    if count_error_hz:
        lines.append(f"count_error {count_error_hz:.6g}")
    # calibration takes milliseconds, so it is logged every 64th cycle
    lines += ["log_every 64", "reset", f"write 1 {ratio}", f"write 0 {3 if fallback else 1}",
              f"wait_lock {LOCK_TIMEOUT_NS:g}", "log_every 1"]
    if count_error_hz:
        lines.append("count_error 0")
    return lines


def lock_verdict(log, locked_at_s):
    """The flag never drops after the first lock, and no slip follows it."""
    after = log["time_s"] >= locked_at_s
    held = bool(log["locked"][after].all())
    slipped = response.excursions(log["error_ps"][after], 1e12 / (RATIO * REFERENCE_HZ))
    return held and not slipped


def lock_start(log):
    """Time of the first cycle with the lock flag set, or None."""
    locked = np.nonzero(log["locked"] > 0)[0]
    return float(log["time_s"][locked[0]]) if locked.size else None


def window(log, start_s, stop_s):
    inside = (log["time_s"] >= start_s) & (log["time_s"] < stop_s)
    return {key: value[inside] for key, value in log.items()}


def transfer(log, tones):
    """|H| at each tone from the model's output phase (fb edge less the lock offset)."""
    gains = []
    for begin, end, frequency_mhz in tones:
        inside = (log["time_s"] >= begin) & (log["time_s"] < end)
        if np.count_nonzero(inside) < 16:
            raise BenchError(f"tone {frequency_mhz} MHz has too few cycles")
        output = log["error_ps"][inside] + log["reference_ps"][inside]
        reference = log["reference_ps"][inside]
        gain = abs(response.tone(log["time_s"][inside], output, frequency_mhz * 1e6)
                   / response.tone(log["time_s"][inside], reference, frequency_mhz * 1e6))
        gains.append(gain)
    return np.array(gains)


def sine_lines(amplitude_ps):
    """Tones one after another, each settling for 1 us and measured over whole periods."""
    lines, tones = [], []
    for frequency_mhz in SINE_MHZ:
        period_ns = 1e3 / frequency_mhz
        measured_ns = period_ns * max(2, int(np.ceil(2000 / period_ns)))
        lines += [f"sine {amplitude_ps:g} {frequency_mhz:g}", "wait_ns 1000", "mark",
                  f"wait_ns {measured_ns:g}", "mark"]
        tones.append(frequency_mhz)
    return lines + ["sine 0 1"], tones


def tone_windows(marks, tones):
    if len(marks) != 2 * len(tones):
        raise BenchError(f"{len(marks)} marks for {len(tones)} tones")
    return [(marks[2 * index], marks[2 * index + 1], frequency)
            for index, frequency in enumerate(tones)]


def read_marks(folder, name):
    text = (Path(folder) / f"{name}.out").read_text()
    return [float(line.split()[1]) * 1e-12 for line in text.splitlines() if line.startswith("MARK ")]


def ratio_steps(log, sequence, writes):
    """Settling time and slips of each ratio write, from the write's time to the next write.

    Settling counts from the write, so it holds the time the ratio register takes to pre-step
    the band, code and div_m. A write that never reaches div_m, or sets the wrong one, counts as
    a failed step that has not settled by the next write.
    """
    if len(writes) != len(sequence):
        raise BenchError(f"{len(writes)} write times for {len(sequence)} ratio writes")
    cycles = log["time_s"]
    frequency = 1e12 / log["period_ps"]
    # each average looks forward from its cycle, so a window never reaches back before the write
    average = response.moving_average(frequency, SETTLE_AVERAGE_CYCLES)
    average_time = cycles[:average.size]
    ends = list(writes[1:]) + [cycles[-1] + 1 / REFERENCE_HZ]
    settle, slips, failed = [], 0, 0
    for ratio, begin, end in zip(sequence, writes, ends):
        inside = np.nonzero((cycles >= begin) & (cycles < end))[0]
        if inside.size < SETTLE_AVERAGE_CYCLES + 2:
            raise BenchError(f"ratio write at {begin * 1e9:.1f} ns has {inside.size} logged cycles")
        slips += response.excursions(log["error_ps"][inside], 1e12 / (ratio * REFERENCE_HZ))
        div_m = log["div_m"][inside]
        changed = np.nonzero((np.diff(div_m) != 0) & (2 * (8 + div_m[1:]) == ratio))[0]
        if changed.size != 1:
            failed += 1
            settle.append(float(end - begin))
            continue
        last = cycles[inside[-1]] - (SETTLE_AVERAGE_CYCLES - 1) / REFERENCE_HZ
        window = (average_time >= begin) & (average_time <= last)
        try:
            settle.append(response.settle_time(average_time[window], average[window],
                                               ratio * REFERENCE_HZ, SETTLE_TOLERANCE_HZ, begin))
        except response.ResponseError:
            # unsettled by the next write: the whole window is counted
            settle.append(float(end - begin))
    return settle, slips, failed


def ratio_lines(sequence):
    """A mark just ahead of each ratio write, which gives the write's time."""
    lines = []
    for ratio in sequence:
        lines += ["mark", f"write 1 {ratio}", f"wait_ns {RATIO_DWELL_NS}"]
    return lines


# AGREEMENT WITH THE TRANSISTOR SETTLING RUN

def loop_fit_parameters(params):
    """Model parameters from the loop bench's fits: one band around the fitted code, a uniform
    TDC of the fitted step centred on the fitted lock offset, no temperature change and no noise."""
    fine_s = params["hz_per_lsb"] / params["f_center"] ** 2
    band = int(params["band"])
    cleared = [bit for bit in range(7) if not (band >> bit) & 1]
    band_steps = [25 * fine_s * (1 << bit) for bit in range(7)]
    top_s = 1 / params["f_center"] - sum(band_steps[bit] for bit in cleared) \
        - (63 - params["code_center"]) * fine_s
    if top_s <= 0:
        scale = 0.5 / params["f_center"] / sum(band_steps[bit] for bit in cleared)
        band_steps = [step * scale for step in band_steps]
        top_s = 1 / params["f_center"] - sum(band_steps[bit] for bit in cleared) \
            - (63 - params["code_center"]) * fine_s
    step_ps = params["step_s"] * 1e12
    tau_ps = params["tau_c_s"] * 1e12
    # A step of exactly tau_c / 8 puts a ninth start on the bin's end within rounding, which the
    # model refuses, so a start must clear the end by 1 fs. The fine count starts each bin at 1,
    # as the residue's lag of one fine step makes it.
    segments = [(index * step_ps, 0, index + 1) for index in range(9) if index * step_ps < tau_ps - 1e-3]
    values = dict(parameters.NOMINAL)
    values.update({
        "fit_temperature_c": 25.0,
        "dco_top_period_ps": top_s * 1e12,
        "dco_band_step_ps": [step * 1e12 for step in band_steps],
        "dco_fine_step_ps": fine_s * 1e12,
        "dco_curvature_per_ps": 0.0,
        "dco_cold_ratio": [1.0] * 5,
        "dco_hot_ratio": [1.0] * 5,
        "dco_jitter_ps": 0.0,
        "divider_delay_ps": params["divider_delay_s"] * 1e12,
        "divider_latch_periods": LATCH_PERIODS,
        "tdc_tau_c_ps": tau_ps,
        "tdc_tau_cold_ratio": 1.0,
        "tdc_tau_hot_ratio": 1.0,
        "tdc_origin_ps": params["lock_s"] * 1e12 - 4.5 * step_ps,
        "tdc_origin_count": 4,
        "tdc_lock_ps": params["lock_s"] * 1e12,
        "tdc_saturation_fine": [0, 10],
        "tdc_segment_count": len(segments),
        "tdc_segments": [value for segment in segments for value in segment],
        "reference_jitter_ps": 0.0,
    })
    return values


def phase_step_response(folder, values, preset, cycles=40, rtl=ROOT / "rtl"):
    """fb - ref less the lock offset (s) at each reference edge of the model in manual start.

    values is a full parameter set, either the model bench's own (model_parameters) or one built
    from the loop bench's fits (loop_fit_parameters), and the run is at its fit temperature. preset
    holds band, code (fine code), gain (G_b) and phase_s, the error of the first edge, and may hold
    offset_hz, a frequency offset of the model's DCO at every code for the whole run. The first
    value belongs to the reference edge that is placed phase_s late. The enable is written on the
    falling edge ahead of it, so that the logic loads the preset on that edge's falling edge and
    runs from the next, as in the settling run, whose logic holds manual start from reset.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    params_path = folder / "params.txt"
    parameters.write(params_path, values, "model for the phase-step response")
    binary = build_model(folder, rtl)
    lines = ["seed 0", f"temperature {values['fit_temperature_c']:g}",
             f"frequency_offset {preset.get('offset_hz', 0.0):.6g}", "reset", f"write 1 {RATIO}",
             f"write 4 {int(preset['band'])}", f"write 5 {int(round(preset['code'] * 64))}",
             f"write 6 {int(round(preset['gain'] * 256))}", "wait_ns 200",
             f"align_ahead {preset['phase_s'] * 1e12:.4f}", "write_aligned 0 5",
             f"wait_ns {(cycles + 2) * REFERENCE_PS / 1000:g}"]
    log = run_model(binary, folder, "phase_step", params_path, lines)
    first = np.nonzero(log["time_s"] > aligned_edge(folder, "phase_step"))[0]
    if first.size < cycles:
        raise BenchError(f"phase step run holds {first.size} cycles after the step, {cycles} needed")
    return log["error_ps"][first[:cycles]] * 1e-12


def manual_gain(fit, band):
    """G_b for manual start at 5.0 GHz in the band: the fine TDC step against the fine LSB."""
    lsb = lsb_hz(fit["table"], band, TARGET_HZ)
    return TARGET_HZ * fit["tdc"]["tau_ps"] * 1e-12 / AMPLIFIER_GAIN / (REFERENCE_PS * 1e-12 * lsb)


# MAIN

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "build/model"))
    args = parser.parse_args()
    if not args.header or not args.netlist:
        raise SystemExit("model bench needs a corner header and a netlist")
    header = Path(args.header).resolve()
    netlist = Path(args.netlist).resolve()
    base = Path(args.dir).resolve()
    base.mkdir(parents=True, exist_ok=True)
    # The fits and the noise source runs share one set of lanes, and the ISF runs start as soon
    # as the fits have the DCO table.
    lanes = Lanes(spice.RUN_WIDTH)
    try:
        run_bench(base, header, netlist, lanes)
    finally:
        lanes.close()


def run_bench(base, header, netlist, lanes):
    wall = time.time()

    # BLOCK FITS
    noise_runs = noise_sources.NoiseRuns(base / "noise", header, netlist, lanes)
    fit = fit_blocks(base / "fits", header, netlist, lanes=lanes, dco_done=noise_runs.start_dco)
    fit_cpu = sum(CPU.values())
    table, tdc = fit["table"], fit["tdc"]
    print(f"fit_temperature_c = {fit['fit_c']:g}")
    print(f"fit_top_period_ps = {table['top_s'] * 1e12:.3f}")
    print(f"fit_band_lsb_ps = {table['band_s'][0] * 1e12:.4f}")
    print(f"fit_band_step_lsb = {table['band_s'][0] / table['fine_s']:.2f}")
    print(f"fit_band_msb_ps = {table['band_s'][6] * 1e12:.3f}")
    print(f"fit_curvature_per_ns = {table['curvature'] * 1e-9:.4f}")
    print(f"fit_fine_lsb_mhz = {lsb_hz(table, fit['band5'], TARGET_HZ) / 1e6:.4f}")
    print(f"fit_band_5ghz = {fit['band5']}")
    print(f"fit_error_lsb = {max(abs(error) for error in fit['fit_errors_lsb'].values()):.2f}")
    band5 = fit["band5"]
    for fine in (0, 63):
        if (band5, fine) in fit["fit_errors_lsb"]:
            print(f"fit_error_band5_code{fine}_lsb = {fit['fit_errors_lsb'][(band5, fine)]:.2f}")
    print(f"fit_ratio_bands = {' '.join(str(band) for band in fit['ratio_bands'])}")
    reads = fit["band_reads"]
    steps, read_errors = read_steps(table, reads)
    spread, spread_level = carry_spread(steps)
    print(f"read_first_band = {reads['first']}")
    print(f"read_last_band = {reads['first'] + len(reads['periods']) - 1}")
    print(f"read_step_min_lsb = {min(steps.values()):.2f}")
    print(f"read_step_max_lsb = {max(steps.values()):.2f}")
    print(f"read_carry_spread_lsb = {spread:.2f}")
    print(f"read_carry_spread_level = {spread_level}")
    print(f"read_law_error_lsb = {max(abs(error) for error in read_errors.values()):.2f}")
    lsbs = [lsb * 1e15 for lsb in reads["lsb_s"]]
    print(f"read_lsb_fs = {lsbs[0]:.2f} {lsbs[-1]:.2f}")
    print(f"read_lsb_bands = {' '.join(str(band) for band in reads['lsb_reads'])}")
    dco_t = fit["dco_temperature"]
    print(f"fit_dco_period_ppm_per_c = {(dco_t['hot'][2] - dco_t['cold'][2]) * 1e4:.1f}")
    print(f"fit_divider_delay_ps = {fit['divider_delay_s'] * 1e12:.2f}")
    print(f"fit_divider_latch_periods = {fit['divider_latch_periods']:.2f}")
    print(f"fit_divider_miscounts = {sum(count != 2 * (8 + DIV_M) for count in fit['divider_counts'])}")
    print(f"fit_tau_c_ps = {fit['tau_c_s'] * 1e12:.3f}")
    print(f"fit_tau_c_cold_ps = {fit['tau_cold_s'] * 1e12:.3f}")
    print(f"fit_tau_c_hot_ps = {fit['tau_hot_s'] * 1e12:.3f}")
    print(f"fit_tdc_origin_ps = {tdc['origin_ps']:.3f}")
    print(f"fit_tdc_lock_ps = {tdc['lock_ps']:.3f}")
    print(f"fit_tdc_segments = {len(tdc['segments'])}")
    print(f"fit_tdc_fine_counts_seen = {len({fine for _, _, fine in tdc['codes'][1:-1]})}")
    print(f"fit_tdc_settle_ps = {tdc['settle_ps']:.1f}")
    print(f"fit_dco_cpu_s = {CPU['dco']:.1f}")
    print(f"fit_tdc_sweep_cpu_s = {CPU['tdc']:.1f}")
    print(f"fit_cpu_s = {fit_cpu:.1f}")
    print(f"fit_wall_s = {time.time() - wall:.0f}")
    sys.stdout.flush()
    (base / "fit_codes.txt").write_text("".join(f"{offset:.3f} {count} {fine}\n"
                                                for offset, count, fine in tdc["codes"]))

    # PARAMETER FILES
    model_dir = base / "model"
    model_dir.mkdir(exist_ok=True)
    quiet = model_dir / "params.txt"
    noisy = model_dir / "params_noise.txt"
    jitter = response.noise_at_limit(JITTER_LIMIT_PS, ALPHA, BETA, LOOP_DELAY)
    note = f"model bench fits at {os.environ.get('SIGNOFF_CORNER', 'this corner')}"
    parameters.write(quiet, model_parameters(fit), note)
    parameters.write(noisy, model_parameters(fit, jitter), note + ", phase noise at the jitter limit")

    # NOISE SOURCES AND MODEL
    # The noise source runs go on beside the model runs, which are Verilator and need no sources.
    pool = ThreadPoolExecutor(max_workers=1)
    sources_job = pool.submit(measure_sources, noise_runs, fit)
    runs_start = time.time()
    binary = build_model(model_dir)
    figures, failures = run_scenarios(binary, model_dir, quiet, noisy, fit)
    sources, noise_cpu, error, noise_done = sources_job.result()
    pool.shutdown()
    if error:
        # the rows that need no sources still print; the bench fails at its end
        failures.append(f"noise sources: {error}")
        print(f"# noise sources not measured: {error}")
    else:
        print(f"dco_l_1mhz_dbc = {sources['dco_l_1mhz_dbc']:.2f}")
        print(f"dco_flicker_modelled = {int(sources['flicker_modelled'])}")
        print(f"isf_rms = {sources['isf_rms']:.4f}")
        print(f"noise_stage_spectra_replaced = {sources['stage_spectra_replaced']}")
    print(f"noise_cpu_s = {noise_cpu:.1f}")
    # from the bench's start, since the noise runs share the lanes with the fits
    print(f"noise_wall_s = {noise_done - wall:.0f}")
    sys.stdout.flush()
    try:
        figures.update(noise_figures(binary, model_dir, quiet, fit, sources, base))
    except NotLocked as error:
        print(f"# noise_figures not measured: {error}")
    except (BenchError, noise.NoiseError) as error:
        failures.append(f"noise_figures: {error}")
    for name, value in figures.items():
        print(f"{name} = {value}")
    print(f"model_cpu_s = {spice.children_cpu() - fit_cpu - noise_cpu:.1f}")
    print(f"model_runs_wall_s = {time.time() - runs_start:.0f}")
    print(f"model_wall_s = {time.time() - wall:.0f}")
    print(f"cpu_s = {spice.children_cpu():.1f}")
    if failures:
        raise BenchError("; ".join(failures))


def cold_figures(binary, folder, quiet, noisy, fit):
    log = run_model(binary, folder, "cold", noisy, cold_start(fit["fit_c"], seed=NOISE_SEED) + [f"wait_ns {HOLD_NS:g}"])
    locked_at = lock_start(log)
    if locked_at is None:
        return {"cold_locked": 0}
    hold = log["time_s"] >= locked_at
    return {"cold_locked": int(lock_verdict(log, locked_at)),
            "cold_lock_us": f"{locked_at * 1e6:.2f}",
            "cold_phase_rms_ps": f"{np.std(log['error_ps'][hold]):.3f}"}


def fallback_figures(binary, folder, quiet, noisy, fit):
    log = run_model(binary, folder, "fallback", quiet, cold_start(fit["fit_c"], fallback=True) + [f"wait_ns {HOLD_NS:g}"])
    locked_at = lock_start(log)
    return {"fallback_locked": 0 if locked_at is None else int(lock_verdict(log, locked_at))}


def transfer_figures(binary, folder, quiet, noisy, fit):
    figures = {}
    fallback_ps = SINE_FALLBACK_STEPS * fit["tau_c_s"] * 1e12
    for mode, fallback, amplitude in (("", False, SINE_PS), ("_fallback", True, fallback_ps)):
        lines, tones = sine_lines(amplitude)
        name = f"transfer{mode}"
        log = run_model(binary, folder, name, quiet,
                        cold_start(fit["fit_c"], fallback=fallback) + ["wait_ns 5000"] + lines)
        if lock_start(log) is None:
            raise NotLocked(f"{name}: the model never locked, so there is no closed-loop transfer")
        gains = transfer(log, tone_windows(read_marks(folder, name), tones))
        (folder / f"{name}.txt").write_text("".join(f"{tone:g} {gain:.5f}\n"
                                                    for tone, gain in zip(tones, gains)))
        bandwidth, peaking = response.bandwidth_from_points(np.array(tones) * 1e6, gains)
        figures[f"bandwidth{mode}_mhz"] = f"{bandwidth / 1e6:.3f}"
        if not mode:
            figures["peaking_db"] = f"{peaking:.3f}"
    figures["sine_fallback_ps"] = f"{fallback_ps:.2f}"
    design_bandwidth, design_peaking = loop_response.bandwidth_and_peaking(ALPHA, BETA, LOOP_DELAY)
    figures["bandwidth_z_mhz"] = f"{design_bandwidth / 1e6:.3f}"
    figures["peaking_z_db"] = f"{design_peaking:.3f}"
    return figures


def marked_run(binary, folder, name, params_path, lines, count, condition):
    """Log and marks of a run that must lock and leave count marks."""
    log = run_model(binary, folder, name, params_path, lines)
    marks = read_marks(folder, name)
    if len(marks) != count:
        raise BenchError(f"{name} run gave {len(marks)} marks, {count} expected")
    if lock_start(log) is None:
        raise NotLocked(f"{name} run: the model never locked {condition}")
    return log, marks


def ramp_figures(binary, folder, quiet, noisy, fit):
    """Ratio steps at 0 C, a ramp to 100 C, ratio steps, a ramp back and ratio steps again."""
    count = len(RATIO_SEQUENCE)
    steps = ratio_lines(RATIO_SEQUENCE)
    lines = cold_start(0.0, count_error_hz=COUNT_ERROR_HZ) + ["wait_ns 5000", "mark"]
    lines += steps + ["mark", f"ramp 100 {RAMP_NS:g}", "mark"] + steps
    lines += ["mark", f"ramp 0 {RAMP_NS:g}", "mark"] + steps
    log, all_marks = marked_run(binary, folder, "ramp", quiet, lines, 5 + 3 * count, "at 0 C")

    # the marks of each group of steps: its start, one a write, and its end
    groups = [all_marks[0:count + 2], all_marks[count + 2:2 * count + 4], all_marks[2 * count + 4:]]
    marks = [groups[0][0], groups[0][-1], groups[1][0], groups[1][-1], groups[2][0]]
    figures = {}
    settle, slips, failed = [], 0, 0
    for group, stop in zip(groups, (marks[1], marks[3], np.inf)):
        writes = group[1:count + 1]
        part_settle, part_slips, part_failed = ratio_steps(window(log, group[0], stop),
                                                           RATIO_SEQUENCE, writes)
        settle += part_settle
        slips += part_slips
        failed += part_failed
    figures["ratio_settle_ns"] = f"{max(settle) * 1e9:.1f}"
    figures["ratio_settle_after_ramps_ns"] = f"{max(settle[count:]) * 1e9:.1f}"
    figures["ratio_slips"] = slips
    figures["ratio_steps_failed"] = failed

    drops, worst, switches = ramp_result(log, ((marks[1], marks[2]), (marks[3], marks[4])), fit)
    figures["ramp_lock_drops"] = drops
    figures["ramp_phase_error_ps"] = f"{worst:.3f}"
    figures["ramp_band_switches_up"] = switches[0]
    figures["ramp_band_switches_down"] = switches[1]
    return figures


def ramp_result(log, parts, fit):
    """Lock drops, largest phase error and band switches over each (start, stop) part of a ramp
    run. A band the ramp reaches that was not read on transistors fails, since the model holds the
    fitted law there and not the bank's own step."""
    reads = fit.get("band_reads")
    drops, worst, switches = 0, 0.0, []
    for start, stop in parts:
        part = window(log, start, stop)
        if part["time_s"].size < 2:
            raise BenchError(f"ramp part from {start * 1e6:.1f} us holds {part['time_s'].size} cycles")
        if reads is not None:
            outside = sorted({int(band) for band in part["band"]}
                             - set(range(reads["first"], reads["first"] + len(reads["periods"]))))
            if outside:
                raise BenchError(f"the ramp reaches bands {outside}, which were not read")
        drops += response.drops(part["locked"]) + int(not part["locked"][0])
        worst = max(worst, float(np.max(np.abs(part["error_ps"]))))
        switches.append(int(np.count_nonzero(np.diff(part["band"]))))
    return drops, worst, switches


def ratio_ramp_figures(ratio):
    """A group with the ramp from 0 to 100 C and back at one more ratio, from a cold start at 0 C
    with the band search's one-count error."""
    def group(binary, folder, quiet, noisy, fit):
        lines = cold_start(0.0, count_error_hz=COUNT_ERROR_HZ, ratio=ratio) + ["wait_ns 5000", "mark"]
        lines += [f"ramp 100 {RAMP_NS:g}", "mark", f"ramp 0 {RAMP_NS:g}", "mark"]
        log, marks = marked_run(binary, folder, f"ramp{ratio}", quiet, lines, 3, f"at 0 C at ratio {ratio}")
        drops, worst, switches = ramp_result(log, ((marks[0], marks[1]), (marks[1], marks[2])), fit)
        return {f"ramp{ratio}_lock_drops": drops, f"ramp{ratio}_phase_error_ps": f"{worst:.3f}",
                f"ramp{ratio}_band_switches": sum(switches)}
    group.__name__ = f"ramp{ratio}_figures"
    return group


def every_ratio(figures):
    """Ramp phase and lock drops over the ramp group's ratio and RAMP_RATIOS, where every one ran."""
    names = [("ramp_phase_error_ps", "ramp_lock_drops")]
    names += [(f"ramp{ratio}_phase_error_ps", f"ramp{ratio}_lock_drops") for ratio in RAMP_RATIOS]
    if not all(phase in figures and drops in figures for phase, drops in names):
        return {}
    return {"ramp_phase_every_ratio_ps": f"{max(float(figures[phase]) for phase, _ in names):.3f}",
            "ramp_lock_drops_every_ratio": sum(int(figures[drops]) for _, drops in names)}


def aligned_edge(folder, name):
    text = (Path(folder) / f"{name}.out").read_text()
    aligned = [float(line.split()[1]) * 1e-12 for line in text.splitlines() if line.startswith("ALIGN ")]
    if len(aligned) != 1:
        raise BenchError(f"{name} did not report its aligned reference edge")
    return aligned[0]


def preset_figures(binary, folder, quiet, noisy, fit):
    """Largest preset frequency error from which manual start locks with no slip, for both signs
    of the error and with the first edge 2 tau_c early or late. Each preset sits in the band
    whose middle code is nearest the midpoint of the preset and 5.0 GHz, since a fine range of
    62 LSB holds less than 2% at the fast corner and manual start makes no band switch."""
    table = fit["table"]
    tau_ps = fit["tdc"]["tau_ps"]
    captured = 0.0
    for percent in PRESET_PERCENT:
        for sign, phase_ps in ((1, 2 * tau_ps), (1, -2 * tau_ps), (-1, 2 * tau_ps), (-1, -2 * tau_ps)):
            preset_hz = TARGET_HZ * (1 + sign * percent / 100)
            band = band_for(table, (preset_hz + TARGET_HZ) / 2)
            preset = code_for(table, band, preset_hz)
            if not all(0 < code < 62 for code in (preset, code_for(table, band, TARGET_HZ))):
                return {"preset_range_mhz": f"{captured / 100 * TARGET_HZ / 1e6:.1f}"}
            gain = manual_gain(fit, band)
            name = f"preset_{percent:g}_{'up' if sign > 0 else 'down'}_{'late' if phase_ps > 0 else 'early'}"
            lines = ["seed 0", f"temperature {fit['fit_c']:g}", "reset", f"write 1 {RATIO}",
                     f"write 4 {band}", f"write 5 {int(round(preset * 64))}",
                     f"write 6 {int(round(gain * 256))}", "wait_ns 200", f"align {phase_ps:.3f}",
                     "write 0 5", f"wait_ns {PRESET_NS:g}"]
            log = run_model(binary, folder, name, quiet, lines)
            after = window(log, aligned_edge(folder, name), np.inf)
            last = after["time_s"] >= after["time_s"][-1] - 2e-6
            slipped = response.excursions(after["error_ps"], 1e12 / TARGET_HZ)
            if not after["locked"][last].all() or slipped:
                return {"preset_range_mhz": f"{captured / 100 * TARGET_HZ / 1e6:.1f}"}
        captured = percent
    return {"preset_range_mhz": f"{captured / 100 * TARGET_HZ / 1e6:.1f}"}


def capture_figures(binary, folder, quiet, noisy, fit):
    """Largest DCO frequency step, up and down, after which the locked loop locks again within
    the dwell, with its capture unit and band table from a cold start."""
    lines = cold_start(fit["fit_c"]) + ["wait_ns 5000", "mark"]
    for step_mhz in CAPTURE_MHZ:
        for offset_mhz in (step_mhz, 0, -step_mhz, 0):
            lines += [f"frequency_offset {offset_mhz * 1e6:g}", f"wait_ns {CAPTURE_NS:g}", "mark"]
    log = run_model(binary, folder, "capture", quiet, lines)
    return capture_result(log, read_marks(folder, "capture"), CAPTURE_MHZ)


def capture_result(log, marks, steps_mhz):
    """Capture range, the slips at that step, and the largest step that relocks with no slip.
    Each step holds four parts (up, back, down, back), each ending at a mark; a step relocks when
    the lock flag holds over the last 2 us of every part, and the range ends at the first step
    that does not."""
    if len(marks) != 1 + 4 * len(steps_mhz):
        raise BenchError(f"capture run gave {len(marks)} marks for {len(steps_mhz)} steps")
    captured, slips, clean = 0.0, 0, 0.0
    for index, step_mhz in enumerate(steps_mhz):
        relocked, step_slips = True, 0
        for part in range(4):
            start, stop = marks[1 + 4 * index + part - 1], marks[1 + 4 * index + part]
            inside = window(log, start, stop)
            if inside["time_s"].size == 0:
                raise BenchError(f"capture step {step_mhz:g} MHz has no logged cycle in part {part}")
            last = inside["time_s"] >= stop - 2e-6
            relocked &= bool(inside["locked"][last].all())
            step_slips += response.excursions(inside["error_ps"], 1e12 / TARGET_HZ)
        if not relocked:
            break
        captured, slips = step_mhz, step_slips
        if step_slips == 0:
            clean = step_mhz
    return {"capture_range_mhz": f"{captured:g}", "capture_slips": slips,
            "capture_clean_mhz": f"{clean:g}"}


def dither_error_lsb(words, codes, window=DITHER_WINDOW):
    """Largest difference, in LSB, between the mean fine code and the mean word (Q6.6) over
    consecutive windows. The code of each cycle comes from the word of the cycle before."""
    words = np.asarray(words, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if words.shape != codes.shape or words.ndim != 1:
        raise BenchError(f"dither check needs one word per code, got {words.shape} and {codes.shape}")
    if words.size < window + 1:
        raise BenchError(f"dither check needs {window + 1} cycles, got {words.size}")
    if not (np.all(np.isfinite(words)) and np.all(np.isfinite(codes))):
        raise BenchError("dither check got a value that is not finite")
    worst = 0.0
    for start in range(0, words.size - window, window):
        applied = codes[start + 1:start + 1 + window].mean()
        wanted = words[start:start + window].mean() / 64
        worst = max(worst, abs(applied - wanted))
    return worst


def hold_parameters(folder, quiet, fit):
    """The corner's model with its fine step scaled to a 4 MHz LSB at 5.0 GHz."""
    values = parameters.read(quiet)
    scale = HOLD_LSB_HZ / lsb_hz(fit["table"], fit["band5"], TARGET_HZ)
    values["dco_fine_step_ps"] = float(values["dco_fine_step_ps"]) * scale
    values["dco_read_lsb_ps"] = [float(lsb) * scale for lsb in values["dco_read_lsb_ps"]]
    path = Path(folder) / "params_hold.txt"
    parameters.write(path, values, "model bench fits with the fine step scaled to a 4 MHz LSB")
    return path, scale


def hold_figures(binary, folder, quiet, noisy, fit):
    """Lock held for 10,000 cycles with a 4 MHz LSB, and the dither's average over the hold."""
    path, scale = hold_parameters(folder, quiet, fit)
    cycles_ns = HOLD_CYCLES * REFERENCE_PS / 1000
    lines = cold_start(fit["fit_c"]) + ["wait_ns 5000", "mark", f"wait_ns {cycles_ns:g}", "mark"]
    log, marks = marked_run(binary, folder, "hold", path, lines, 2, "with a 4 MHz LSB")
    part = window(log, marks[0], marks[1])
    if part["time_s"].size < HOLD_CYCLES - 1:
        raise BenchError(f"hold run logged {part['time_s'].size} cycles, {HOLD_CYCLES} expected")
    drops = response.drops(part["locked"]) + int(not part["locked"][0])
    slips = response.excursions(part["error_ps"], 1e12 / TARGET_HZ)
    return {"hold_lsb_mhz": f"{scale * lsb_hz(fit['table'], fit['band5'], TARGET_HZ) / 1e6:.3f}",
            "hold_locked": int(drops == 0 and slips == 0),
            "hold_lock_drops": drops,
            "hold_phase_peak_ps": f"{np.max(np.abs(part['error_ps'])):.3f}",
            "hold_phase_rms_ps": f"{np.std(part['error_ps']):.3f}",
            "hold_dither_error_lsb": f"{dither_error_lsb(part['word'], part['fine']):.5f}"}


# NOISE BUDGET

def measure_sources(runs, fit):
    """Noise sources from the noise source runs, their ngspice CPU seconds, the error that stopped
    them, if any, and the time they were done."""
    try:
        measured = runs.figures(fit)
        sources = noise.check_sources(measured)
        sources["stage_spectra_replaced"] = int(measured["stage_spectra_replaced"])
    except (RuntimeError, OSError, ValueError, KeyError, TypeError) as error:
        return None, 0.0, f"{type(error).__name__}: {error}", time.time()
    return sources, float(sources["cpu_s"]), None, time.time()


def tdc_quantisation(tdc, fallback=False):
    """Step and rms error of the fitted TDC over two coarse periods around the lock point. In
    fallback the decoder drops the fine count and scales the coarse count by 8."""
    offsets = tdc["lock_ps"] + tdc["tau_ps"] * (np.arange(4000) / 2000 - 1)
    codes = []
    for offset in offsets:
        count, fine_count = tdc_code(tdc, offset)
        codes.append(AMPLIFIER_GAIN * (count - 4) if fallback else tdc_bench.decode(count, fine_count))
    return noise.quantisation(offsets * 1e-12, codes, tdc["tau_ps"] * 1e-12)


def limit_cycle_run(binary, folder, quiet, fit, fallback):
    """Output time error of the noiseless model over a locked hold, and the held dither error."""
    name = "limit_cycle" + ("_fallback" if fallback else "")
    cycles_ns = NOISE_HOLD_CYCLES * REFERENCE_PS / 1000
    lines = cold_start(fit["fit_c"], fallback=fallback) + ["wait_ns 5000", "mark",
                                                           f"wait_ns {cycles_ns:g}", "mark"]
    log, marks = marked_run(binary, folder, name, quiet, lines, 2, "in the noiseless hold")
    part = window(log, marks[0], marks[1])
    if part["time_s"].size < NOISE_HOLD_CYCLES - 1:
        raise BenchError(f"{name} logged {part['time_s'].size} cycles, "
                         f"{NOISE_HOLD_CYCLES} expected")
    if response.drops(part["locked"]) or not part["locked"][0]:
        raise BenchError(f"{name}: the lock flag dropped in the noiseless hold")
    spacing = np.diff(part["time_s"])
    if np.max(np.abs(spacing * REFERENCE_HZ - 1)) > 0.01:
        raise BenchError(f"{name}: the log is not one row per reference cycle")
    cycle = noise.limit_cycle(part["error_ps"] * 1e-12)
    # the code of each cycle comes from the word of the cycle before
    held = part["fine"][1:] - part["word"][:-1] / 64
    cycle["dither_rms_lsb"] = float(np.std(held))
    return cycle


def noise_figures(binary, folder, quiet, fit, sources, base):
    """Jitter by source and in total for both modes, with the limit cycle and spur of the
    noiseless model. Without the noise sources only the terms that need none are printed."""
    loops = {"": noise.loop_settings(ALPHA, BETA, LOOP_DELAY),
             "_fallback": noise.loop_settings(ALPHA, FALLBACK_BETA, LOOP_DELAY)}
    loop = loops[""]
    lsb = lsb_hz(fit["table"], fit["band5"], TARGET_HZ)
    figures, modes = {}, {}
    for suffix, fallback in (("", False), ("_fallback", True)):
        step = tdc_quantisation(fit["tdc"], fallback)
        cycle = limit_cycle_run(binary, folder, quiet, fit, fallback)
        modes[suffix] = {"tdc_q_rms_s": step["rms_s"], "lsb_hz": lsb}
        jitter = noise.budget(sources, modes[suffix], loops[suffix], cycle["rms_s"])
        if sources is not None:
            figures[f"jitter{suffix}_ps"] = f"{jitter['total'] * 1e12:.3f}"
            figures[f"jitter_random{suffix}_ps"] = f"{jitter['random'] * 1e12:.3f}"
        figures[f"limit_cycle{suffix}_ps"] = f"{cycle['rms_s'] * 1e12:.3f}"
        figures[f"spur{suffix}_dbc"] = f"{cycle['spur_dbc']:.2f}"
        figures[f"spur{suffix}_mhz"] = f"{cycle['spur_hz'] / 1e6:.3f}"
        figures[f"noise_tdc_q{suffix}_rms_ps"] = f"{step['rms_s'] * 1e12:.3f}"
        if fallback:
            figures["jitter_tdc_q_fallback_ps"] = f"{jitter['tdc_q'] * 1e12:.3f}"
            continue
        for name in noise.SOURCE_NAMES:
            if name in jitter:
                figures[f"jitter_{name}_ps"] = f"{jitter[name] * 1e12:.3f}"
        figures["noise_tdc_step_ps"] = f"{step['step_s'] * 1e12:.3f}"
        figures["noise_tdc_widest_steps"] = f"{step['widest_steps']:.2f}"
        figures["dither_held_rms_lsb"] = f"{cycle['dither_rms_lsb']:.4f}"
        figures["noise_integration_error"] = f"{jitter['integration_error']:.1e}"

    # spectra by source for the plot
    if sources is not None:
        frequency = noise.log_grid(*PLOT_BAND_HZ, points=801)
        spectra = noise.output_spectra(frequency, sources, modes[""], loop)
        spectra["total"] = sum(spectra[name] for name in noise.SOURCE_NAMES)
        spectra["total_fallback"] = sum(noise.output_spectra(frequency, sources, modes["_fallback"],
                                                             loops["_fallback"]).values())
        corner = os.environ.get("SIGNOFF_CORNER", "this corner")
        noise.write_spectra(base / "noise_psd.txt", frequency, spectra,
                            f"model bench noise budget at {corner}, an estimate")
    return figures


GROUPS = (ramp_figures, *(ratio_ramp_figures(ratio) for ratio in RAMP_RATIOS), cold_figures,
          fallback_figures, transfer_figures, preset_figures, capture_figures, hold_figures)


def run_scenarios(binary, folder, quiet, noisy, fit, width=spice.RUN_WIDTH):
    """Figures of every group that ran, and the reasons of those that could not. The groups run
    side by side, width at once."""
    figures, failures = {}, []

    def attempt(group):
        """The group's figures, and a note or a failure in its place."""
        try:
            return group(binary, folder, quiet, noisy, fit), None, None
        except NotLocked as error:
            # a design that never locks is a result, not a failed run: its figures stay unprinted
            return {}, f"# {group.__name__} not measured: {error}", None
        except (BenchError, response.ResponseError) as error:
            return {}, None, f"{group.__name__}: {error}"

    with ThreadPoolExecutor(max_workers=width) as pool:
        for found, note, failure in pool.map(attempt, GROUPS):
            figures.update(found)
            if note:
                print(note)
            if failure:
                failures.append(failure)
    figures.update(every_ratio(figures))
    return figures, failures


if __name__ == "__main__":
    try:
        main()
    except (BenchError, spice.BenchError, measure.MeasureError, response.ResponseError,
            parameters.ParameterError, RuntimeError, subprocess.CalledProcessError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
