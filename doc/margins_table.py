#!/usr/bin/env python3
import argparse
import math
import re
import sys
import textwrap
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import measure, spice, ta_bench  # noqa: E402

CORNERS = ("tt", "ss_hot", "ff_cold")
WIRES = (0.15, 0.30)
WRAP_FRACTION = 0.8
NOT_RUN = "not run"
WIDTH = 100


class TableError(Exception):
    pass


# RUN FOLDERS

def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}") from error


def read_figures(path):
    """name -> text of every `name = number` line of a bench's command.log."""
    lines = read_text(path).splitlines()
    figures = {}
    for line in lines:
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = re.fullmatch(r"\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*", line)
        if not match:
            continue
        try:
            float(match.group(2))
        except ValueError:
            continue
        figures[match.group(1)] = match.group(2)
    if not figures:
        raise TableError(f"{path} holds no figures")
    return figures


def setting(folder):
    """Corner name and wire_ff of a run, from the header signoff wrote into its folder."""
    path = Path(folder) / "header.spice"
    text = read_text(path)
    first = text.splitlines()[0].split() if text.strip() else []
    if len(first) < 2 or first[0] != "*" or first[1] not in CORNERS:
        raise TableError(f"{path}: the first line names no known corner")
    match = re.search(r"^\s*\.param\s+wire_ff\s*=\s*([0-9.eE+-]+)\s*$", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise TableError(f"{path}: no .param wire_ff")
    wire = float(match.group(1))
    known = [value for value in WIRES if math.isclose(value, wire)]
    if not known:
        raise TableError(f"{path}: wire_ff {wire:g} is not one of {WIRES}")
    return first[1], known[0]


def bench_kind(folder):
    path = Path(folder) / "command.log.cmd"
    text = read_text(path)
    kinds = [kind for kind in ("tdc", "dco") if f"benches/{kind}_bench.py" in text]
    if len(kinds) != 1:
        raise TableError(f"{path} is neither a tdc nor a dco bench run")
    return kinds[0]


def figure(figures, name, folder):
    if name not in figures:
        raise TableError(f"{folder}: command.log has no {name}")
    return float(figures[name])


def largest_residue(folder):
    """Largest residue over the conversions the bench wrote to tdc_transfer.txt, in ps."""
    path = Path(folder) / "tdc_transfer.txt"
    lines = read_text(path).splitlines()
    residues = []
    for line in lines:
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        if len(words) != 9:
            raise TableError(f"{path}: garbled line: {line}")
        try:
            value = float(words[4])
        except ValueError as error:
            raise TableError(f"{path}: garbled residue: {line}") from error
        if not math.isfinite(value):
            raise TableError(f"{path}: a conversion lost its residue edge: {line}")
        residues.append(value)
    if not residues:
        raise TableError(f"{path} holds no conversions")
    return max(residues)


def ring_periods(folder, figures):
    """Fast and slow ring periods in ps, and where they came from.

    Runs made before tdc_bench printed the periods still hold the amplifier's nominal waveform, from
    which ta_bench.read_run gives the same figures that the bench computes.
    """
    names = ("ta_fast_period_ps", "ta_slow_period_ps")
    if all(name in figures for name in names):
        return float(figures[names[0]]), float(figures[names[1]]), "command.log"
    if any(name in figures for name in names):
        raise TableError(f"{folder}: command.log has only one of {names}")
    amplifier = Path(folder) / "amplifier"
    if not (amplifier / "ta_nominal.dat").is_file():
        raise TableError(f"{folder}: no ring periods in command.log and no amplifier/ta_nominal.dat")
    vdd = spice.supply(Path(folder) / "header.spice")
    starts, _ = ta_bench.schedule(figure(figures, "tau_c_ps", folder) * 1e-12)
    try:
        _, fast, slow = ta_bench.read_run(amplifier, "ta_nominal", vdd, starts)
    except (spice.BenchError, measure.MeasureError) as error:
        raise TableError(f"{amplifier}: {error}") from error
    return fast * 1e12, slow * 1e12, "amplifier/ta_nominal.dat"


def read_run(folder):
    """Kind, setting and figures of one run folder."""
    folder = Path(folder)
    if not folder.is_dir():
        raise TableError(f"no run folder {folder}")
    kind = bench_kind(folder)
    corner, wire = setting(folder)
    figures = read_figures(folder / "command.log")
    run = {"folder": str(folder), "kind": kind, "corner": corner, "wire": wire,
           "cpu_s": figure(figures, "cpu_s", folder)}
    if kind == "tdc":
        names = {"tau_c": "tau_c_ps", "gain_error": "ta_gain_error_pct", "fine_step": "fine_step_ps",
                 "widest": "widest_code_steps", "missing": "missing_codes", "decision": "arbiter_decision_max_ps"}
        values = {key: figure(figures, name, folder) for key, name in names.items()}
        values["fast"], values["slow"], run["periods_from"] = ring_periods(folder, figures)
        values["residue_max"] = largest_residue(folder)
        values["wrap_bound"] = WRAP_FRACTION * values["fast"]
        values["wrap_margin"] = values["wrap_bound"] - max(values["tau_c"], values["residue_max"])
    else:
        names = {"fmin": "fmin_ghz", "fmax": "fmax_ghz", "lsb": "lsb_mhz_5g"}
        values = {key: figure(figures, name, folder) for key, name in names.items()}
    run["values"] = values
    return run


def collect(folders):
    """(kind, corner, wire) -> run; two runs of one kind at one setting fail."""
    runs = {}
    for folder in folders:
        run = read_run(folder)
        key = (run["kind"], run["corner"], run["wire"])
        if key in runs:
            raise TableError(f"{folder} and {runs[key]['folder']} are both {key[0]} runs at "
                             f"{key[1]}, wire_ff {key[2]:.2f}")
        runs[key] = run
    return runs


# MARGINS

# kind, key, label, unit, limit text, test of a met value, decimals
ROWS = (
    ("group", "Time amplifier"),
    ("tdc", "tau_c", "coarse step tau_c (mean of taps 1 to 9)", "ps", "", None, 2),
    ("tdc", "residue_max", "largest residue in the sweep", "ps", "", None, 2),
    ("tdc", "fast", "fast ring period", "ps", "", None, 1),
    ("tdc", "slow", "slow ring period", "ps", "", None, 1),
    ("tdc", "wrap_bound", "0.8 of the fast period", "ps", "", None, 1),
    ("tdc", "wrap_margin", "wrap margin (0.8 fast period less the larger of the first two)", "ps",
     "above 0", lambda value: value > 0, 1),
    ("tdc", "gain_error", "gain error over eight mismatch seeds", "%", "at most 8", lambda value: value <= 8, 1),
    ("group", "Fine line and arbiters"),
    ("tdc", "fine_step", "fine step", "ps", "at most 2.0", lambda value: value <= 2.0, 3),
    ("tdc", "widest", "widest code", "steps", "at most 2", lambda value: value <= 2, 3),
    ("tdc", "missing", "missing codes", "", "0", lambda value: value == 0, 0),
    ("tdc", "decision", "arbiter decision time, worst gap", "ps", "", None, 1),
    ("group", "DCO"),
    ("dco", "fmin", "lowest frequency", "GHz", "at most 4.0", lambda value: value <= 4.0, 3),
    ("dco", "fmax", "highest frequency", "GHz", "at least 6.0", lambda value: value >= 6.0, 3),
    ("dco", "lsb", "fine LSB at 5 GHz", "MHz", "at most 4", lambda value: value <= 4, 3),
)


def columns():
    return [(corner, wire) for corner in CORNERS for wire in WIRES]


def missed(runs):
    """(label, unit, corner, wire, value) of every cell outside its limit."""
    found = []
    for row in ROWS:
        if row[0] == "group":
            continue
        kind, key, label, unit, _, met, _ = row
        for corner, wire in columns():
            run = runs.get((kind, corner, wire))
            if met is not None and run is not None and not met(run["values"][key]):
                found.append((label, unit, corner, wire, run["values"][key]))
    return found


# RST

def cell(run, key, decimals, met):
    if run is None:
        return NOT_RUN
    value = run["values"][key]
    text = f"{value:.{decimals}f}"
    if met is not None and not met(value):
        text += " (missed)"
    return text


def footnotes(runs):
    """Footnote number of every run, in column order, tdc before dco."""
    numbers = {}
    for corner, wire in columns():
        for kind in ("tdc", "dco"):
            if (kind, corner, wire) in runs:
                numbers[(kind, corner, wire)] = len(numbers) + 1
    return numbers


def where(folder, labels):
    """A run folder named by the label of its longest matching prefix, else the folder itself."""
    folder = str(folder)
    for prefix, label in sorted(labels.items(), key=lambda item: -len(item[0])):
        if folder == prefix or folder.startswith(prefix.rstrip("/") + "/"):
            return f"{label}, ``{folder[len(prefix):].strip('/')}``"
    return f"``{folder}``"


def footnote_text(run, labels=None):
    if run["kind"] == "tdc":
        sources = ("figures from command.log, largest residue from tdc_transfer.txt, ring periods from "
                   + ("command.log" if run["periods_from"] == "command.log"
                      else "amplifier/ta_nominal.dat (read with ta_bench.read_run)"))
    else:
        sources = "figures from command.log"
    return (f"{run['kind']} bench at {run['corner']}, wire_ff {run['wire']:.2f} fF: "
            f"{where(run['folder'], labels or {})}, "
            f"{sources}, {run['cpu_s']:.0f} CPU s.")


def table(runs, command, labels=None):
    numbers = footnotes(runs)
    intro = (
        "No analog block is drawn yet, so the wire cap on every local net is doubled from the corners' "
        "0.15 fF to 0.30 fF to stand in for layout. Every figure below comes from the schematic on "
        "transistors (pre-layout, wire loads estimated), from the tdc and dco benches at each corner. "
        "The time-amplifier and fine-line rows come from the column's tdc run and the DCO rows from its "
        "dco run. The footnotes name each run's folder. A cell reads \"not run\" where no run was made.",
        "The amplifier must take the largest residue without wrapping, so that residue must stay below "
        "0.8 of the fast-mode ring period. The coarse step of each bin is not measured by itself. The "
        "wrap margin therefore uses the larger of the mean coarse step and the largest residue seen in "
        "the transfer sweep (bins 3 and 4, at half a fine step).",
        "This page is generated by ``doc/margins_table.py``::",
    )
    lines = ["Wire-load margins", "=================", ""]
    for paragraph in intro:
        lines += [textwrap.fill(paragraph, WIDTH), ""]
    lines += [f"   {line}" for line in command] + [""]
    lines += [
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Figure",
        "     - Limit",
    ]
    for corner, wire in columns():
        marks = " ".join(f"[{numbers[(kind, corner, wire)]}]_" for kind in ("tdc", "dco")
                         if (kind, corner, wire) in numbers)
        lines.append(f"     - {corner}, {wire:.2f} fF {marks}".rstrip())
    for row in ROWS:
        if row[0] == "group":
            lines.append(f"   * - **{row[1]}**")
            lines += ["     -"] * (1 + len(columns()))
            continue
        kind, key, label, unit, limit, met, decimals = row
        lines.append(f"   * - {label[0].upper()}{label[1:]}{', ' + unit if unit else ''}")
        lines.append(f"     - {limit}".rstrip())
        for corner, wire in columns():
            lines.append(f"     - {cell(runs.get((kind, corner, wire)), key, decimals, met)}")
    lines.append("")

    outside = missed(runs)
    lines.append("Cells outside their limit:")
    lines.append("")
    if outside:
        lines += [f"- {corner}, {wire:.2f} fF: {label} {value:g} {unit}".rstrip()
                  for label, unit, corner, wire, value in outside]
    else:
        lines.append("- none")
    lines.append("")

    by_number = sorted((number, key) for key, number in numbers.items())
    lines += [textwrap.fill(footnote_text(runs[key], labels), WIDTH, initial_indent=f".. [{number}] ",
                            subsequent_indent="   ", break_on_hyphens=False, break_long_words=False)
              for number, key in by_number]
    lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="RST table of the wire-load margins from tdc and dco runs")
    parser.add_argument("--out", required=True, help="RST file to write")
    parser.add_argument("--label", action="append", default=[], metavar="PREFIX=TEXT",
                        help="name the runs under a folder prefix in the footnotes")
    parser.add_argument("runs", nargs="+", help="run folders of the tdc and dco benches")
    options = parser.parse_args(argv)
    labels = {}
    for item in options.label:
        prefix, separator, text = item.partition("=")
        if not separator or not prefix or not text:
            sys.exit(f"margins_table: --label {item!r} is not PREFIX=TEXT")
        labels[prefix] = text
    command = [f"python3 doc/margins_table.py --out {options.out} \\"]
    command += [f"    --label '{item}' \\" for item in options.label]
    command += [f"    {folder} \\" for folder in options.runs[:-1]] + [f"    {options.runs[-1]}"]
    try:
        text = table(collect(options.runs), command, labels)
    except (TableError, spice.BenchError) as error:
        sys.exit(f"margins_table: {error}")
    Path(options.out).write_text(text)


if __name__ == "__main__":
    main()
