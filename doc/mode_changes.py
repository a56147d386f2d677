#!/usr/bin/env python3
import argparse
import os
import resource
import shutil
import sys
import textwrap
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import model_bench  # noqa: E402
from model import parameters, response  # noqa: E402

CORNERS = ("tt", "ss_hot", "ff_cold")
REFERENCE_HZ = model_bench.REFERENCE_HZ
RATIO = model_bench.RATIO

# SCENARIO
# Each change gets a window of its own between two marks. The ratio dwell is the model bench's;
# the mode dwell is longer because fallback has no phase resolution inside a coarse bin and its
# phase wanders across the bin at the rate of the frozen frequency error.
LOCKED_NS = 5000
RATIO_DWELL_NS = model_bench.RATIO_DWELL_NS
MODE_DWELL_NS = 5000
CTRL_AMPLIFIER, CTRL_FALLBACK = 1, 3      # enable, enable with the fallback bit
CHANGES = (("ratio_20_22", "ratio", 22), ("ratio_22_20", "ratio", 20),
           ("ratio_20_18", "ratio", 18), ("ratio_18_20", "ratio", 20),
           ("amplifier_fallback", "mode", CTRL_FALLBACK),
           ("fallback_amplifier", "mode", CTRL_AMPLIFIER))
HELD_NS = 1000              # the held peak is taken over this span before each write

# MEASURES
SETTLE_TOLERANCE_HZ = model_bench.SETTLE_TOLERANCE_HZ
SETTLE_AVERAGE_CYCLES = model_bench.SETTLE_AVERAGE_CYCLES
INTEGRATOR_ONE = 1 << 20    # integrator LSB in Q6.20
WORD_ONE = 1 << 6
PROBE_FIELDS = ("time_ps", "fallback_before", "fallback_after", "gear", "error", "gain",
                "increment", "step", "integrator_before", "integrator_after", "word_before",
                "word_after")

PLOT_CORNER = "tt"


class BenchError(model_bench.BenchError):
    pass


# SCENARIO LINES

def scenario(temperature_c):
    # the band table is learnt with the model bench's worst counting error, as in its ratio steps
    count_error_hz = RATIO * REFERENCE_HZ / model_bench.COUNT_ERROR_WINDOW
    lines = model_bench.cold_start(temperature_c, count_error_hz=count_error_hz)
    lines += [f"wait_ns {LOCKED_NS}", "mark"]
    for _, kind, value in CHANGES:
        if kind == "ratio":
            lines += [f"write 1 {value}", f"wait_ns {RATIO_DWELL_NS}", "mark"]
        else:
            lines += [f"write 0 {value}", f"wait_ns {MODE_DWELL_NS}", "mark"]
    return lines


# PROBE LINES

def read_probe(path):
    """MODE lines of a run's output, one dict of integers an edge."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"{path}: {error}") from error
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("MODE"):
            continue
        fields = line.split()[1:]
        if len(fields) != len(PROBE_FIELDS):
            raise BenchError(f"{path}:{number}: {len(fields)} probe fields, {len(PROBE_FIELDS)} expected")
        try:
            rows.append(dict(zip(PROBE_FIELDS, (int(field) for field in fields))))
        except ValueError as error:
            raise BenchError(f"{path}:{number}: {error}") from error
    return rows


def mode_switches(rows):
    """Each switching edge with the edge after it, which is the first update on the new mode's D.

    Returns (time_s, to_fallback, code_step_lsb, code_extra_lsb, word_step_lsb, code_lsb) per
    switch. The code step is the integrator's largest change over the two edges, and the extra
    part is what the filter's own increment and step leave unexplained, which must be exactly 0.
    code_lsb is the integrator before the switch.
    """
    switches = []
    for index, row in enumerate(rows):
        if row["fallback_before"] == row["fallback_after"]:
            continue
        following = rows[index + 1] if index + 1 < len(rows) else None
        if (following is None or following["fallback_before"] != row["fallback_after"]
                or abs(following["time_ps"] - row["time_ps"] - 1e12 / REFERENCE_HZ) > 1000):
            raise BenchError(f"probe: no edge after the mode change at {row['time_ps']} ps")
        pair = (row, rows[index + 1])
        moved = [edge["integrator_after"] - edge["integrator_before"] for edge in pair]
        extra = [change - edge["increment"] - edge["step"] for change, edge in zip(moved, pair)]
        words = [edge["word_after"] - edge["word_before"] for edge in pair]
        switches.append((row["time_ps"] * 1e-12, bool(row["fallback_after"]),
                         max(abs(value) for value in moved) / INTEGRATOR_ONE,
                         max(abs(value) for value in extra) / INTEGRATOR_ONE,
                         max(abs(value) for value in words) / WORD_ONE,
                         row["integrator_before"] / INTEGRATOR_ONE))
    return switches


# TRANSIENT MEASURES

def ratio_edge(part, ratio):
    """Time of the first cycle on the new modulus of a ratio write."""
    div_m = part["div_m"]
    changed = np.nonzero((np.diff(div_m) != 0) & (2 * (8 + div_m[1:]) == ratio))[0]
    if changed.size != 1:
        raise BenchError(f"the write of ratio {ratio} changed div_m to it {changed.size} times")
    return float(part["time_s"][changed[0] + 1])


def transient(part, edge_s, target_hz):
    """Peak phase error, settling, slips and lock flag of one change, over its window from the
    write (part) with the change taking effect at edge_s."""
    time_s = part["time_s"]
    if time_s.size < SETTLE_AVERAGE_CYCLES + 2 or not time_s[0] <= edge_s <= time_s[-1]:
        raise BenchError(f"change at {edge_s * 1e9:.1f} ns lies outside its window of {time_s.size} cycles")
    after = time_s >= edge_s
    error = part["error_ps"]
    figures = {"peak_ps": float(np.max(np.abs(error[after]))),
               "slips": response.excursions(error, 1e12 / target_hz)}

    # the same forward average and end of window as the model bench's ratio steps
    average = response.moving_average(1e12 / part["period_ps"], SETTLE_AVERAGE_CYCLES)
    average_time = time_s[:average.size]
    last = time_s[-1] - (SETTLE_AVERAGE_CYCLES - 1) / REFERENCE_HZ
    inside = (average_time >= edge_s) & (average_time <= last)
    try:
        figures["settle_ns"] = response.settle_time(average_time[inside], average[inside], target_hz,
                                                    SETTLE_TOLERANCE_HZ, edge_s) * 1e9
        figures["settled"] = 1
    except response.ResponseError:
        figures["settle_ns"] = (time_s[-1] - edge_s) * 1e9
        figures["settled"] = 0

    # lock flag over the whole window, with the cycles from its first drop to its return
    locked = part["locked"] > 0
    figures["lock_dropped"] = int(not locked.all())
    figures["relock_cycles"] = None
    if figures["lock_dropped"]:
        drop = int(np.nonzero(~locked)[0][0])
        back = np.nonzero(locked[drop:])[0]
        if back.size:
            figures["relock_cycles"] = int(round((time_s[drop + back[0]] - time_s[drop]) * REFERENCE_HZ))
    return figures


def measure_run(log, marks, probe_rows):
    """Figures of every change of the scenario, in order."""
    if len(marks) != len(CHANGES) + 1:
        raise BenchError(f"{len(marks)} marks, {len(CHANGES) + 1} expected")
    switches = mode_switches(probe_rows)
    if [to_fallback for _, to_fallback, *_ in switches] != [True, False]:
        raise BenchError(f"probe saw {len(switches)} mode switches, expected to fallback and back")
    results = {}
    ratio = RATIO
    for index, (name, kind, value) in enumerate(CHANGES):
        start, stop = marks[index], marks[index + 1]
        part = model_bench.window(log, start, stop)
        held = model_bench.window(log, start - HELD_NS * 1e-9, start)
        if held["time_s"].size == 0 or part["time_s"].size == 0:
            raise BenchError(f"{name}: no logged cycles around the change")
        if kind == "ratio":
            ratio = value
            edge = ratio_edge(part, ratio)
            extra = {}
        else:
            switch = switches[0 if value == CTRL_FALLBACK else 1]
            edge = switch[0]
            extra = {"code_step_lsb": switch[2], "code_extra_lsb": switch[3], "word_step_lsb": switch[4],
                     "code_lsb": switch[5]}
        figures = transient(part, edge, ratio * REFERENCE_HZ)
        figures["held_peak_ps"] = float(np.max(np.abs(held["error_ps"])))
        figures["delay_ns"] = (edge - start) * 1e9
        figures.update(extra)
        results[name] = figures
    return results


def check_ratio_settling(log, marks, results):
    """The ratio settling must agree with the model bench's own measure of the same windows."""
    sequence = [value for _, kind, value in CHANGES if kind == "ratio"]
    part = model_bench.window(log, marks[0], marks[len(sequence)])
    settle, _, failed = model_bench.ratio_steps(part, sequence, marks[:len(sequence)])
    if failed:
        raise BenchError(f"model_bench.ratio_steps counts {failed} failed ratio steps")
    for (name, kind, _), theirs in zip(CHANGES, settle):
        # ratio_steps counts from the write, this page from the first cycle on the new modulus
        ours = results[name]["settle_ns"] + results[name]["delay_ns"]
        if abs(ours - theirs * 1e9) > 2e9 / REFERENCE_HZ:
            raise BenchError(f"{name}: settling {ours:.1f} ns here, {theirs * 1e9:.1f} ns by ratio_steps")


# FIGURES

DECIMALS = {"peak_ps": 2, "held_peak_ps": 2, "settle_ns": 1, "delay_ns": 1, "code_step_lsb": 5,
            "code_extra_lsb": 5, "word_step_lsb": 4, "code_lsb": 3}


def figure_lines(corner, results):
    lines = []
    for name, figures in results.items():
        for key, value in figures.items():
            if key == "relock_cycles" and not figures["lock_dropped"]:
                continue
            text = "none" if value is None else (f"{value:.{DECIMALS[key]}f}" if key in DECIMALS
                                                 else str(int(value)))
            lines.append(f"{corner}_{name}_{key} = {text}")
    return lines


# RST TABLE

CHANGE_TEXT = {"ratio_20_22": "Ratio 20 to 22", "ratio_22_20": "Ratio 22 to 20",
               "ratio_20_18": "Ratio 20 to 18", "ratio_18_20": "Ratio 18 to 20",
               "amplifier_fallback": "Amplifier to fallback",
               "fallback_amplifier": "Fallback to amplifier"}


def lock_text(figures):
    if not figures["lock_dropped"]:
        return "held"
    if figures["relock_cycles"] is None:
        return "dropped, not back in the dwell"
    return f"dropped, back after {figures['relock_cycles']} cycles"


def settle_text(figures):
    text = f"{figures['settle_ns']:.0f}"
    return text if figures["settled"] else f"over {text}"


def code_text(figures):
    if "code_step_lsb" not in figures:
        return "pre-stepped"
    return f"{figures['code_step_lsb']:.4f} ({figures['code_extra_lsb']:.4f})"


def rst(corners, label, command, loaded=True):
    width = 100
    source = os.path.commonpath([str(folder) for folder, _ in corners.values()])
    lines = [f".. Generated by doc/mode_changes.py from {source}; do not edit.", "",
             "Mode changes under load", "=======================", ""]
    load_text = ("The DCO fit holds the output buffer driving its 50 fF tile load (scaled with "
                 "cscale) and the divider." if loaded else
                 "The DCO fit decks of these runs lack the output buffer with its 50 fF tile load.")
    intro = (f"The figures come from the real-number loop model (model/ around the logic in rtl/), "
             f"with each corner's parameters from the model bench of {label}. {load_text} The "
             f"model runs noiseless, and its band table is learnt with a counting error of one count "
             f"on every band, as in the model bench's ratio steps. Each corner makes a cold start at "
             f"ratio 20 (5.0 GHz) and holds lock for {LOCKED_NS / 1000:g} us. It then steps the ratio "
             f"20, 22, 20, 18, 20 with {RATIO_DWELL_NS / 1000:g} us between writes, and switches the "
             f"mode to fallback and back (CTRL written {CTRL_FALLBACK} and {CTRL_AMPLIFIER}) with "
             f"{MODE_DWELL_NS / 1000:g} us between writes.")
    measures = ("Each change is measured from the cycle it takes effect on, which is the first cycle "
                "on the new modulus for a ratio step and the falling edge that changes the mode for a "
                "mode change. The time from the write command to that cycle is listed as the time the "
                "change takes to take effect. The peak phase error runs to the next write, and the "
                "held peak is the largest error over the 1 us before the write. Settling is the time "
                "until the DCO frequency, averaged over 8 reference cycles, stays within 1 MHz of the "
                "target. The code step is the largest integrator change over the switching edge and "
                "the edge after it, in fine LSB. The figure in brackets is the part of that change "
                "which the filter's own update does not account for.")
    notes = ("Note that the log shows a new modulus one update ahead of its band and code, because "
             "the divider latches it for the next count, so each ratio step's settling time holds "
             "that one cycle. In fallback the phase is free inside one coarse bin, so the peak there "
             "is set by the bin and not by the change.")
    for paragraph in (intro, measures, notes):
        lines += textwrap.wrap(paragraph, width) + [""]
    lines += ["This page is generated by ``doc/mode_changes.py``::", "", f"   {command}", ""]

    for corner, (folder, results) in corners.items():
        code = results["amplifier_fallback"]["code_lsb"]
        lines += [corner, "-" * len(corner), ""]
        lines += textwrap.wrap(f"Run folder ``{folder}``. The mode changes are made at integrator "
                               f"code {code:.2f}.", width, break_on_hyphens=False,
                               break_long_words=False) + [""]
        lines += [".. list-table::", "   :header-rows: 1", "",
                  "   * - Change", "     - Peak phase error, ps", "     - Held peak, ps",
                  "     - Takes effect, ns", "     - Settling, ns", "     - Code step, LSB",
                  "     - Lock flag"]
        for name, figures in results.items():
            lines += [f"   * - {CHANGE_TEXT[name]}", f"     - {figures['peak_ps']:.2f}",
                      f"     - {figures['held_peak_ps']:.2f}", f"     - {figures['delay_ns']:.0f}",
                      f"     - {settle_text(figures)}", f"     - {code_text(figures)}",
                      f"     - {lock_text(figures)}"]
        lines.append("")
    return "\n".join(lines)


# PLOT

def plot(path, log, marks, results, corner):
    start, stop = marks[0] - HELD_NS * 1e-9, marks[-1]
    part = model_bench.window(log, start, stop)
    time_us = (part["time_s"] - marks[0]) * 1e6
    average = response.moving_average(1e12 / part["period_ps"], SETTLE_AVERAGE_CYCLES)

    figure, (phase, frequency, flag) = plt.subplots(3, 1, figsize=(7.0, 6.0), sharex=True,
                                                    gridspec_kw={"height_ratios": [3, 3, 1]})
    phase.plot(time_us, part["error_ps"], lw=0.6)
    phase.set_ylabel("phase error, ps")
    phase.set_title(f"Mode changes at {corner}, real-number model")
    frequency.plot(time_us[:average.size], average / 1e9, lw=0.8)
    frequency.set_ylabel("DCO, GHz\n(8-cycle mean)")
    flag.step(time_us, part["locked"], where="post")
    flag.set_ylim(-0.2, 1.2)
    flag.set_yticks([0, 1])
    flag.set_ylabel("locked")
    flag.set_xlabel("time from the first write, us")
    for (name, _, _), mark in zip(CHANGES, marks[:-1]):
        for axis in (phase, frequency, flag):
            axis.axvline((mark - marks[0]) * 1e6, color="0.6", lw=0.6, ls="--")
        phase.annotate(CHANGE_TEXT[name].replace(" to ", "\nto "), ((mark - marks[0]) * 1e6, 1.0),
                       xycoords=("data", "axes fraction"), fontsize=6, va="top", ha="left")
    for axis in (phase, frequency, flag):
        axis.grid(True, lw=0.3)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=120)
    plt.close(figure)


# RUNS

def tile_load(run):
    """Whether every DCO fit deck of the run drives the output buffer with the 50 fF tile load."""
    decks = sorted((run / "fits" / "dco").glob("*/*.sp"))
    if not decks:
        raise BenchError(f"{run}: no DCO fit decks under fits/dco")
    for deck in decks:
        lines = [line.split() for line in deck.read_text().splitlines()]
        buffer = any(fields[:1] == ["Xoutbuf"] and fields[-1] == "outbuf" and "ck" in fields
                     for fields in lines)
        load = any(fields[:1] == ["Ctile"] and fields[1] == "clk_out" and fields[3].startswith("{50e-15")
                   for fields in lines if len(fields) >= 4)
        if not (buffer and load):
            return False
    return True


def corner_folders(runs):
    """Corner run folders from the arguments; a spec folder stands for its three model corners."""
    folders = []
    for run in runs:
        run = Path(run)
        if (run / "model" / "params.txt").is_file():
            folders.append(run)
        elif (run / "model" / "tt" / "model" / "params.txt").is_file():
            folders += [run / "model" / corner for corner in CORNERS]
        else:
            raise BenchError(f"{run} holds no model/params.txt and no model/tt/model/params.txt")
    names = [folder.name for folder in folders]
    if len(set(names)) != len(names):
        raise BenchError(f"two run folders share a corner name: {names}")
    return folders


def build(out):
    """The model binary with the mode probe bound into the logic, from copies of rtl/."""
    rtl = out / "rtl"
    if rtl.exists():
        shutil.rmtree(rtl)
    rtl.mkdir(parents=True)
    for source in sorted((ROOT / "rtl").glob("*.sv")):
        shutil.copy(source, rtl / source.name)
    shutil.copy(ROOT / "doc" / "mode_probe.sv", rtl / "mode_probe.sv")
    return model_bench.build_model(out, rtl)


def run_corner(binary, out, run):
    params = run / "model" / "params.txt"
    temperature = float(parameters.read(params)["fit_temperature_c"])
    folder = out / run.name
    folder.mkdir(parents=True, exist_ok=True)
    # a copy of the parameters keeps the run's record whole
    shutil.copy(params, folder / "params.txt")
    wall = time.time()
    log = model_bench.run_model(binary, folder, "modes", folder / "params.txt", scenario(temperature))
    marks = model_bench.read_marks(folder, "modes")
    if model_bench.lock_start(log) is None:
        raise BenchError(f"{run.name}: the model never locked from the cold start")
    results = measure_run(log, marks, read_probe(folder / "modes.out"))
    check_ratio_settling(log, marks, results)
    return log, marks, results, time.time() - wall


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", nargs="+", help="model bench corner folders (holding model/params.txt), "
                        "or a sign-off spec folder for its three model corners")
    parser.add_argument("--out", required=True, help="build folder for the model and its runs")
    parser.add_argument("--label", default=None, help="the run's name in the table, e.g. 'the sign-off "
                        "run of commit bd9be53'")
    parser.add_argument("--rst", default=str(ROOT / "doc" / "mode_changes.rst"))
    parser.add_argument("--plot", default=str(ROOT / "doc" / "plots" / f"mode_changes_{PLOT_CORNER}.png"))
    args = parser.parse_args()
    folders = corner_folders(args.runs)
    out = Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)

    binary = build(out)
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {run.name: (run, pool.submit(run_corner, binary, out, run)) for run in folders}
        done = {name: (run, job.result()) for name, (run, job) in jobs.items()}

    corners = {}
    for name, (run, (log, marks, results, wall)) in done.items():
        for line in figure_lines(name, results):
            print(line)
        print(f"{name}_wall_s = {wall:.1f}")
        corners[name] = (run.resolve(), results)
        if name == PLOT_CORNER:
            plot(args.plot, log, marks, results, name)
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")

    command = "python3 doc/mode_changes.py " + " ".join(str(run) for run in args.runs) + \
        f" --out {args.out}" + (f" --label '{args.label}'" if args.label else "")
    label = args.label or "the run folders below"
    loaded = all(tile_load(run) for run in folders)
    print(f"dco_fit_tile_load = {int(loaded)}")
    Path(args.rst).write_text(rst(corners, label, command, loaded))
    if PLOT_CORNER not in corners:
        print(f"# no {PLOT_CORNER} run, so no plot", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, model_bench.BenchError, parameters.ParameterError, response.ResponseError,
            OSError) as error:
        print(f"mode changes failed: {error}", file=sys.stderr)
        sys.exit(1)
