#!/usr/bin/env python3
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import spice  # noqa: E402

FLOW = ROOT / "flow"
DESIGN = "pll_top"
STAGE = Path("asap7") / DESIGN / "base"
LIBRARY_DIR = Path("platforms") / "asap7" / "lib" / "NLDM"  # under $FLOW_HOME
TYPICAL_LIBRARIES = ("asap7sc7p5t_AO_RVT_TT_nldm_211120.lib.gz", "asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz",
                     "asap7sc7p5t_OA_RVT_TT_nldm_211120.lib.gz", "asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib.gz",
                     "asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib")
DONT_USE = ("*x1p*_ASAP7*", "*xp*_ASAP7*", "SDF*", "ICG*")
CORNERS = ("slow", "fast")
LOCK_PERIOD_PS = 4000.0
ACTIVITY = 0.1               # toggles of every signal net a clock cycle, as in flow/typical_power.tcl
SYNTH_TIMEOUT_S = 900


class BenchError(spice.BenchError):
    pass


# REPORT PARSERS

NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"missing report {path}")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise BenchError(f"empty report {path}")
    return text


def corner_slacks(path):
    """Worst slack in ns for every corner and check of corner_slack.rpt, keyed (corner, check)."""
    slacks = {}
    heading = None
    for line in read_text(path).splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "corner":
            if len(fields) != 3 or fields[2] not in ("setup", "hold") or heading is not None:
                raise BenchError(f"garbled line in {path}: {line!r}")
            heading = (fields[1], fields[2])
            continue
        match = re.fullmatch(r"worst slack(?: max| min)? " + NUMBER, line.strip())
        if not match or heading is None:
            raise BenchError(f"garbled line in {path}: {line!r}")
        if heading in slacks:
            raise BenchError(f"{heading} given twice in {path}")
        slacks[heading] = float(match.group(1)) / 1000.0
        heading = None
    if heading is not None:
        raise BenchError(f"no slack for {heading} in {path}")
    return slacks


def worst_slacks(slacks, corners=CORNERS):
    """Worst setup and hold slack over the corners, failing on a corner or check left out."""
    worst = {}
    for check in ("setup", "hold"):
        values = []
        for corner in corners:
            if (corner, check) not in slacks:
                raise BenchError(f"no {check} slack at corner {corner}")
            values.append(slacks[(corner, check)])
        worst[check] = min(values)
    return worst


def route_violations(path):
    """Violations the detailed router left after its last pass, and nets failing its antenna check."""
    text = read_text(path)
    if "Complete detail routing" not in text:
        raise BenchError(f"detailed routing did not complete in {path}")
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)", text)
    if not counts:
        raise BenchError(f"no violation count in {path}")
    antennas = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations", text)
    if not antennas:
        raise BenchError(f"no antenna check in {path}")
    return {"route_drc": int(counts[-1]), "antenna_nets": int(antennas[-1])}


def cell_usage(path):
    """Cell counts from the last report_cell_usage of a log: total, sequential and fill."""
    text = read_text(path)
    start = text.rfind("Cell type report:")
    if start < 0:
        raise BenchError(f"no cell type report in {path}")
    counts = {}
    for line in text[start:].splitlines()[1:]:
        match = re.match(r"\s+([A-Za-z][A-Za-z -]*?)\s+(\d+)\s+" + NUMBER + r"\s*$", line)
        if not match:
            break
        counts[match.group(1).strip()] = int(match.group(2))
    for name in ("Total", "Sequential cell"):
        if name not in counts:
            raise BenchError(f"no '{name}' row in the cell type report of {path}")
    return counts


def logic_cells(counts):
    """Placed cells that carry logic: the total without fill and tap cells."""
    physical = sum(value for name, value in counts.items() if name in ("Fill cell", "Tap cell"))
    return counts["Total"] - physical


def core_area(path):
    """Core area in um^2 from the flow's metrics of the final stage."""
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise BenchError(f"garbled metrics {path}: {error}") from error
    for key in ("finish__design__core__area", "floorplan__design__core__area"):
        if key in metrics:
            value = float(metrics[key])
            if value <= 0:
                raise BenchError(f"core area {value} in {path}")
            return value
    raise BenchError(f"no core area in {path}")


# STOPPED STAGES
# A flow that exits non-zero is read only where its last stage log reports a measured stop.

def utilization_stop(path):
    """A global placement that stopped because its padded cell area exceeds the free core area (GPL-0301)."""
    text = read_text(path)
    match = re.search(r"^\[ERROR GPL-0301\] Utilization " + NUMBER + r" % exceeds 100%\.?\s*$", text, re.MULTILINE)
    if not match:
        raise BenchError(f"no utilisation stop (GPL-0301) in {path}")
    utilization = float(match.group(1))
    before = text[:match.start()]
    reported = re.findall(r"\[INFO GPL-0019\] Utilization:\s+" + NUMBER + r" %", before)
    movable = re.findall(r"\[INFO GPL-0007\] Movable instances:\s+(\d+)\s*$", before, re.MULTILINE)
    if not reported or not movable:
        raise BenchError(f"no utilisation or movable instance count before the stop in {path}")
    if float(reported[-1]) != utilization or utilization <= 100 or int(movable[-1]) <= 0:
        raise BenchError(f"garbled utilisation stop in {path}: {match.group(0).strip()!r}")
    count = int(movable[-1])
    return {"stage": "global placement", "reason": match.group(0).strip(), "violations": count,
            "note": f"violations are the {count} movable instances that global placement stopped before placing",
            "figures": {"placement_utilization_pct": utilization}}


def congestion_stop(path):
    """A global route that stopped on congestion (GRT-0116), with the overflow of its final report."""
    text = read_text(path)
    match = None
    for match in re.finditer(r"^\[ERROR GRT-0116\].*$", text, re.MULTILINE):
        pass
    if match is None:
        raise BenchError(f"no congestion stop (GRT-0116) in {path}")
    start = text.rfind("Final congestion report", 0, match.start())
    if start < 0:
        raise BenchError(f"no final congestion report before the stop in {path}")
    lines = text[start:match.start()].splitlines()[1:]
    if not lines or not re.match(r"Layer\s+Resource\s+Demand\s+Usage \(%\)\s+Max H / Max V / Total", lines[0]):
        raise BenchError(f"garbled congestion report heading in {path}")
    layers = {}
    total = None
    for line in lines[1:]:
        if not line.strip() or set(line.strip()) == {"-"}:
            continue
        row = re.fullmatch(r"(\S+)\s+(\d+)\s+(\d+)\s+" + NUMBER + r"%\s+(\d+)\s*/\s*(\d+)\s*/\s*(\d+)",
                           line.strip())
        if not row:
            if total is not None:
                break
            raise BenchError(f"garbled congestion report line in {path}: {line!r}")
        name, overflow = row.group(1), int(row.group(7))
        if total is not None or name in layers:
            raise BenchError(f"garbled congestion report in {path}: {line!r}")
        if name == "Total":
            total = overflow
        else:
            layers[name] = overflow
    if total is None or not layers:
        raise BenchError(f"no Total row in the congestion report of {path}")
    if sum(layers.values()) != total:
        raise BenchError(f"congestion report layers do not add up to its Total in {path}")
    if total <= 0:
        raise BenchError(f"congestion stop with no overflow in {path}")
    by_layer = ", ".join(f"{name} {value}" for name, value in layers.items() if value > 0)
    return {"stage": "global route", "reason": match.group(0).strip(), "violations": total,
            "note": f"violations are the global router's overflow, by layer {by_layer}", "figures": {}}


MEASURED_STOPS = {
    "3_1_place_gp_skip_io.log": utilization_stop,
    "3_3_place_gp.log": utilization_stop,
    "5_1_grt.log": congestion_stop,
}


def stopped_stage(logs):
    """The last stage log of a flow's log folder; the flow numbers them in the order it runs them."""
    names = sorted(path.name for path in Path(logs).glob("[0-9]_*.log"))
    if not names:
        raise BenchError(f"no stage log in {logs}")
    return names[-1]


def total_power_mw(path):
    """Total power in mW from the Total row of an OpenSTA report_power."""
    for line in read_text(path).splitlines():
        fields = line.split()
        if fields and fields[0] == "Total":
            try:
                values = [float(field) for field in fields[1:5]]
            except ValueError as error:
                raise BenchError(f"garbled Total row in {path}: {line!r}") from error
            if len(values) != 4:
                raise BenchError(f"garbled Total row in {path}: {line!r}")
            internal, switching, leakage, total = values
            if total <= 0 or abs(internal + switching + leakage - total) > 0.01 * total:
                raise BenchError(f"Total row does not add up in {path}: {line!r}")
            return total * 1e3
    raise BenchError(f"no Total row in {path}")


# FLOW

def run_flow(work):
    """Flow from RTL to GDS and the typical power; returns wall and CPU seconds and its exit code."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    # the flow's make would take up an earlier run's stages, and its logs would be read as this run's
    shutil.rmtree(work / "orfs", ignore_errors=True)
    log = work / "flow.log"
    start = time.monotonic()
    with log.open("w") as stream:
        process = subprocess.Popen([str(FLOW / "run_flow.sh"), str(work / "orfs")], cwd=work,
                                   stdout=stream, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    wall = time.monotonic() - start
    cpu = usage.ru_utime + usage.ru_stime
    return wall, cpu, os.waitstatus_to_exitcode(status)


def flow_stop(orfs, code, log):
    """The measured stop of a flow that exited non-zero, read from its last stage's own log."""
    logs = Path(orfs) / "logs" / STAGE
    try:
        last = stopped_stage(logs)
        if last not in MEASURED_STOPS:
            raise BenchError(f"its last stage log {last} reports no measured stop")
        return MEASURED_STOPS[last](logs / last)
    except BenchError as error:
        tail = "\n".join(Path(log).read_text(errors="replace").splitlines()[-20:]) if Path(log).is_file() else ""
        raise BenchError(f"flow exited {code}: {error}, see {log}:\n{tail}") from error


def flow_figures(orfs):
    """Every figure of a finished flow in the folder given as its WORK_HOME."""
    orfs = Path(orfs)
    logs = orfs / "logs" / STAGE
    reports = orfs / "reports" / STAGE
    worst = worst_slacks(corner_slacks(reports / "corner_slack.rpt"))
    counts = cell_usage(logs / "6_report.log")
    route = route_violations(logs / "5_2_route.log")
    return {
        "setup_slack_ns": worst["setup"],
        "hold_slack_ns": worst["hold"],
        "violations": route["route_drc"] + route["antenna_nets"],
        "route_drc": route["route_drc"],
        "antenna_nets": route["antenna_nets"],
        "cell_count": logic_cells(counts),
        "flip_flops": counts["Sequential cell"],
        "core_area_um2": core_area(logs / "6_report.json"),
        "logic_power_mw": total_power_mw(reports / "typical_power.rpt"),
    }


# SYNTHESIS POWER
# Yosys to the typical library and report_power at 250 MHz, with no wires, for a bench that
# needs the logic's power without the flow.

def typical_libraries():
    if not os.environ.get("FLOW_HOME"):
        raise BenchError("FLOW_HOME is not set, so the ASAP7 libraries cannot be found")
    paths = [Path(os.environ["FLOW_HOME"]) / LIBRARY_DIR / name for name in TYPICAL_LIBRARIES]
    for path in paths:
        if not path.is_file():
            raise BenchError(f"missing library {path}")
    return paths


def synthesis_power(folder):
    """Logic power in mW at the typical library and 250 MHz, and the CPU seconds it took."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    libraries = typical_libraries()
    sequential = [path for path in libraries if "_SEQ_" in path.name][0]
    dont_use = " ".join(f"-dont_use {name}" for name in DONT_USE)
    sources = " ".join(str(path) for path in sorted((ROOT / "rtl").glob("*.sv")))
    liberty = " ".join(f"-liberty {path}" for path in libraries)
    netlist = folder / "synth_typical.v"
    (folder / "synth_typical.ys").write_text(
        f"read_liberty -lib {sequential}\n"
        f"read_slang -D SYNTHESIS -D KIT_CLOCK_GATE --top {DESIGN} {sources}\n"
        f"synth -top {DESIGN} -flatten\n"
        f"dfflibmap -liberty {sequential} {dont_use}\n"
        f"abc {liberty} {dont_use}\n"
        "setundef -zero\n"
        "opt_clean -purge\n"
        "hilomap -hicell TIEHIx1_ASAP7_75t_R H -locell TIELOx1_ASAP7_75t_R L\n"
        f"write_verilog -noattr {netlist}\n")
    reads = "\n".join(f"read_liberty {path}" for path in libraries)
    (folder / "synth_power.tcl").write_text(
        f"{reads}\n"
        f"read_verilog {netlist}\n"
        f"link_design {DESIGN}\n"
        f"read_sdc {FLOW / 'constraint.sdc'}\n"
        # in lock at 5.0 GHz fb_clk runs at the reference rate, not at the search rate it is timed at
        f"create_clock -name fb_clk -period {LOCK_PERIOD_PS} [get_ports fb_clk]\n"
        f"set_power_activity -global -activity {ACTIVITY}\n"
        f"source {FLOW / 'closed_gates.tcl'}\n"
        f"report_power -digits 6 > {folder / 'synth_power.rpt'}\n")
    environment = dict(os.environ, TMPDIR="/tmp")
    before = spice.children_cpu()
    for command, name in ((["yosys", "-q", "-l", "synth_typical.log", "-s", "synth_typical.ys"], "yosys"),
                          (["sta", "-no_init", "-no_splash", "-exit", "synth_power.tcl"], "sta")):
        try:
            result = subprocess.run(command, cwd=folder, env=environment, capture_output=True,
                                    text=True, timeout=SYNTH_TIMEOUT_S)
        except subprocess.TimeoutExpired as error:
            raise BenchError(f"{name} ran past {SYNTH_TIMEOUT_S} s in {folder}") from error
        (folder / f"{name}.out").write_text(result.stdout + result.stderr)
        if result.returncode != 0 or re.search(r"^Error|\bERROR\b", result.stdout + result.stderr,
                                                re.MULTILINE):
            raise BenchError(f"{name} failed in {folder}, see {name}.out")
    return total_power_mw(folder / "synth_power.rpt"), spice.children_cpu() - before


# MAIN

def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    stop = None
    try:
        wall, cpu, code = run_flow(folder)
        if code == 0:
            figures = flow_figures(folder / "orfs")
        else:
            stop = flow_stop(folder / "orfs", code, folder / "flow.log")
            figures = {"violations": stop["violations"], **stop["figures"]}
        for name, value in figures.items():
            if not math.isfinite(value):
                raise BenchError(f"{name} is {value}")
    except BenchError as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 1
    if stop is not None:
        # a stopped flow has no routed design, so the routing row is the only row with a figure
        print(f"# flow stopped at {stop['stage']}: {stop['reason']}")
        print(f"# {stop['note']}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"flow_wall_s = {wall:.0f}")
    print(f"cpu_s = {cpu:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
