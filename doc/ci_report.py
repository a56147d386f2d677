#!/usr/bin/env python3
"""Wall time by phase and CPU by bench run of the sign-off that CI ran."""

import argparse
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

CPU = "cpu_s"
WALL = "wall_s"
FAILED = "failed, no cpu_s"
NOT_RERUN = "not rerun"
# signoff names the bench in the item of a row whose run stopped or timed out
FAILED_BENCH = re.compile(r"\bbench (\w+)\b")


class ReportError(Exception):
    pass


@dataclass
class Run:
    owner: str
    bench: str
    run: str
    cpu: float | None = None
    wall: float | None = None
    wall_name: str = ""
    state: str = ""


# CONFIGURATION

def read_config(path, root):
    """Corner, bench, spec and fault entries of a configuration and of the files it includes."""
    entries = {"corner": [], "bench": [], "spec": [], "fault": []}
    pending = [Path(path)]
    while pending:
        file = pending.pop(0)
        try:
            data = tomllib.loads(file.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise ReportError(f"cannot read the configuration {file}: {error}") from error
        includes = data.get("include", [])
        pending += [Path(root) / name for name in ([includes] if isinstance(includes, str) else includes)]
        for key in entries:
            entries[key] += data.get(key, [])
    return entries


def judged_benches(config):
    """Benches whose figures some row judges, in the configuration's order."""
    prefixes = {str(row.get("figure", "")).split(".")[0] for row in config["spec"]}
    return [bench["name"] for bench in config["bench"] if bench["name"] in prefixes]


# SIGN-OFF REPORT

def read_report(path):
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    try:
        report = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise ReportError(f"{path}: cannot read: {error}") from error
    if not isinstance(report, dict) or not isinstance(report.get("checks"), dict):
        raise ReportError(f"{path}: no checks")
    return report


def check(report, name, path):
    """One check of a report, with its status, seconds and items."""
    entry = report["checks"].get(name)
    if entry is None:
        raise ReportError(f"{path}: no {name} check")
    seconds = entry.get("seconds") if isinstance(entry, dict) else None
    if not isinstance(seconds, (int, float)) or isinstance(seconds, bool) or not math.isfinite(seconds):
        raise ReportError(f"{path}: the {name} check has no seconds")
    if not isinstance(entry.get("status"), str) or not isinstance(entry.get("items"), list):
        raise ReportError(f"{path}: the {name} check has no status or items")
    return entry


def failed_benches(entry):
    """Benches that a check's unpassed items name, whose runs signoff has failed already."""
    names = set()
    for item in entry["items"]:
        if isinstance(item, dict) and item.get("status") != "pass":
            names.update(FAILED_BENCH.findall(str(item.get("text", ""))))
    return names


# BENCH LOGS

def read_log(path, bench):
    """cpu_s and the wall figure of one run's command.log; a garbled or repeated one fails."""
    wall_names = (WALL, f"{bench}_{WALL}")
    found = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        name = re.match(r"\s*(\w+)", line)
        if not name or name[1] not in (CPU, *wall_names):
            continue
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        try:
            value = float(match[2]) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value) or value < 0:
            raise ReportError(f"{path}:{number}: garbled {name[1]} line {line.strip()!r}")
        if name[1] in found:
            raise ReportError(f"{path}:{number}: {name[1]} printed a second time")
        found[name[1]] = value
    wall_name = next((name for name in wall_names if name in found), "")
    return found.get(CPU), found.get(wall_name), wall_name


def corner_order(config):
    corners = [corner["name"] for corner in config["corner"]]

    def key(run):
        first = next((index for index, name in enumerate(corners)
                      if run == name or run.startswith(name + "_")), len(corners))
        return first, run
    return key


def spec_runs(spec, owner, failed, config, problems):
    """Every run folder under a spec folder, read; problems gathers what fails the report."""
    runs = []
    benches = sorted((folder for folder in spec.iterdir() if folder.is_dir()), key=lambda folder: folder.name) \
        if spec.is_dir() else []
    for bench in benches:
        for folder in sorted((folder for folder in bench.iterdir() if folder.is_dir()),
                             key=lambda folder: corner_order(config)(folder.name)):
            run = Run(owner, bench.name, folder.name)
            runs.append(run)
            log = folder / "command.log"
            if not log.is_file():
                run.state = "no command.log"
                problems.append(f"{log}: missing")
                continue
            try:
                run.cpu, run.wall, run.wall_name = read_log(log, bench.name)
            except ReportError as error:
                run.state = "garbled"
                problems.append(str(error))
                continue
            if run.cpu is None:
                run.state = FAILED
                if bench.name not in failed:
                    problems.append(f"{log}: no {CPU}, and signoff did not fail bench {bench.name}")
    return runs


# COLLECTION

def collect(folder, config):
    """Checks, spec runs, fault reruns and problems of one sign-off output folder."""
    folder = Path(folder)
    report_path = folder / "report.json"
    report = read_report(report_path)
    spec_check = check(report, "spec", report_path)
    faults_check = check(report, "faults", report_path)
    problems = []

    failed = failed_benches(spec_check)
    runs = spec_runs(folder / "spec", "spec", failed, config, problems)
    order = judged_benches(config)
    for bench in order:
        if not any(run.bench == bench for run in runs):
            runs.append(Run("spec", bench, "", state="no run"))
            if bench not in failed:
                problems.append(f"{folder / 'spec' / bench}: no run of bench {bench}, and signoff did not fail it")
    runs.sort(key=lambda run: order.index(run.bench) if run.bench in order else len(order))

    verdicts = {item.get("name"): item for item in faults_check["items"] if isinstance(item, dict)}
    names = [fault["name"] for fault in config["fault"]]
    if (folder / "faults").is_dir():
        names += sorted(path.name for path in (folder / "faults").iterdir()
                        if path.is_dir() and path.name not in names)
    reruns = []
    for name in names:
        passed = verdicts.get(name, {}).get("status") == "pass"
        rerun = folder / "faults" / name / "run"
        rerun_report = rerun / "report.json"
        if not rerun_report.is_file():
            reruns.append(Run(name, "", "", state=NOT_RERUN))
            if passed or name not in verdicts:
                problems.append(f"{rerun_report}: missing, and signoff did not fail fault {name}")
            continue
        try:
            rerun_check = check(read_report(rerun_report), "spec", rerun_report)
        except ReportError as error:
            reruns.append(Run(name, "", "", state="garbled"))
            problems.append(str(error))
            continue
        found = spec_runs(rerun / "spec", name, failed_benches(rerun_check), config, problems)
        if not found:
            found = [Run(name, "", "", state="no run")]
            if passed:
                problems.append(f"{rerun / 'spec'}: no run of fault {name}, and signoff did not fail it")
        reruns += found
    return {"report": report, "spec": runs, "faults": reruns, "problems": problems}


# PRINTING

def seconds(value):
    return f"{value:.1f}"


def table(header, rows):
    widths = [max(len(str(row[column])) for row in [header] + rows) for column in range(len(header))]
    lines = ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip()
             for row in [header] + rows]
    return "\n".join(lines[:1] + ["  ".join("-" * width for width in widths)] + lines[1:])


def run_cells(run):
    cpu = seconds(run.cpu) if run.cpu is not None else run.state
    wall = f"{seconds(run.wall)} ({run.wall_name})" if run.wall is not None else ""
    return [run.bench, run.run, cpu, wall]


def total(runs):
    """CPU seconds of the runs that printed cpu_s, and how many runs that leaves out."""
    counted = [run.cpu for run in runs if run.cpu is not None]
    return sum(counted), len(counted), len(runs) - len(counted)


def plural(count, word):
    return f"{count} {word}" if count == 1 else f"{count} {word}s"


def total_line(label, runs):
    cpu, counted, left = total(runs)
    line = f"{label} cpu_s = {seconds(cpu)} over {plural(counted, 'run')}"
    return line + (f", {plural(left, 'run')} without cpu_s not counted" if left else "")


def render(collected, tests_seconds, signoff_seconds):
    report = collected["report"]
    phases = [["tests", seconds(tests_seconds)]]
    phases += [[f"sign-off: {name} check", seconds(entry["seconds"])]
               for name, entry in report["checks"].items()
               if isinstance(entry, dict) and isinstance(entry.get("seconds"), (int, float))]
    phases += [["sign-off, whole", seconds(signoff_seconds)]]
    spec, faults = collected["spec"], collected["faults"]
    parts = [
        f"sign-off verdict in report.json: {report.get('verdict', 'none')}",
        "",
        "WALL TIME BY PHASE",
        table(["Phase", "Wall s"], phases),
        "",
        "CPU OF THE SPEC CHECK'S BENCH RUNS (wall is the bench's own wall_s or BENCH_wall_s)",
        table(["Bench", "Run", "CPU s", "Wall s"], [run_cells(run) for run in spec]),
        total_line("spec check", spec),
        "",
        "CPU OF THE FAULT RERUNS",
        table(["Fault", "Bench", "Run", "CPU s", "Wall s"], [[run.owner] + run_cells(run) for run in faults]),
        total_line("fault reruns", faults),
        "",
        f"spec check and fault reruns cpu_s = {seconds(total(spec)[0] + total(faults)[0])}",
    ]
    return "\n".join(parts)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tests-seconds", type=float, required=True, help="wall seconds of the tests")
    parser.add_argument("--signoff-seconds", type=float, required=True, help="wall seconds of the whole sign-off")
    parser.add_argument("--out", default="build/signoff/pll", help="signoff's output folder")
    parser.add_argument("--config", default="signoff/pll.toml")
    parser.add_argument("--root", default=".", help="project root, for the configuration's includes")
    args = parser.parse_args(argv)
    for name in ("tests_seconds", "signoff_seconds"):
        value = getattr(args, name)
        if not math.isfinite(value) or value < 0:
            sys.exit(f"ci report: --{name.replace('_', '-')} {value} is not a wall time")
    try:
        collected = collect(args.out, read_config(args.config, args.root))
    except ReportError as error:
        sys.exit(f"ci report: {error}")
    print(render(collected, args.tests_seconds, args.signoff_seconds))
    if collected["problems"]:
        print("ci report failed:", file=sys.stderr)
        for problem in collected["problems"]:
            print(f"  {problem}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
