import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

BENCHES = ("refrx", "dco", "tdc")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^(\w+) = ({NUMBER})$")
# signoff's line for a run that gave figures: name=value pairs, the list cut after 30 names
FIGURE_SUMMARY = re.compile(r"^\w+=\S+(, \w+=\S+)*( and \d+ more)?$|^no line 'name = number' was printed$")
PROCESS = re.compile(r"^\.include\s+\S*7nm_(\w+)\.pm\s*$", re.I)
TOLERANCE = 1e-9
DCO_FIGURES = (("fmin_ghz", "f_min", "GHz"), ("fmax_ghz", "f_max", "GHz"), ("lsb_mhz_5g", "LSB at 5 GHz", "MHz"),
               ("overlap_min_lsb", "least overlap", "LSB"), ("band_step_lsb_max", "widest band step", "LSB"),
               ("band_5g", "band at 5 GHz", ""))


NOT_HELD = {"value": None, "status": "not held here", "excess": None}


class TableError(Exception):
    pass


# RUNS

def read_header(path):
    """Corner, process and conditions that signoff handed the bench."""
    if not path.is_file():
        raise TableError(f"{path}: missing")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("* "):
        raise TableError(f"{path}: no point line")
    point = lines[0][2:].strip()
    conditions, process = {}, None
    for line in lines[1:]:
        if match := PROCESS.match(line):
            process = match[1].lower()
        elif match := re.match(rf"^\.temp\s+({NUMBER})\s*$", line):
            conditions["temp"] = float(match[1])
        elif match := re.match(rf"^\.param\s+(\w+)\s*=\s*({NUMBER})\s*$", line):
            conditions[match[1].lower()] = float(match[2])
    for name in ("temp", "vdd", "rscale", "cscale", "wire_ff"):
        if name not in conditions:
            raise TableError(f"{path}: no {name}")
    if process is None:
        raise TableError(f"{path}: no process model")
    return {"point": point, "corner": point.split()[0], "process": process, "conditions": conditions}


def read_figures(text):
    """({name: value}, [lines that are no figure])."""
    figures, other = {}, []
    for line in text.splitlines():
        if not line.strip():
            continue
        match = FIGURE.match(line.strip())
        if match and match[1] not in figures:
            figures[match[1]] = float(match[2])
        else:
            other.append(line.strip())
    return figures, other


def read_summaries(path):
    """{run label: signoff's one-line summary} from the output of signoff sim."""
    if not path.is_file():
        raise TableError(f"{path}: missing")
    summaries = {}
    for line in path.read_text().splitlines():
        head, _, rest = line.partition(": ")
        if rest and head.split(" ")[0] in BENCHES:
            summaries[head] = rest.strip()
    return summaries


def read_run(case, bench, summaries):
    spec = case / "spec" / bench
    if not spec.is_dir():
        raise TableError(f"{spec}: missing")
    points = [folder for folder in sorted(spec.iterdir()) if folder.is_dir()]
    if len(points) != 1:
        raise TableError(f"{spec}: {len(points)} run folders, one expected")
    folder = points[0]
    header = read_header(folder / "header.spice")
    log = folder / "command.log"
    if not log.is_file():
        raise TableError(f"{log}: missing")
    label = f"{bench} {header['point']}"
    if label not in summaries:
        raise TableError(f"{case}.log: no line for {label}")
    figures, other = read_figures(log.read_text(errors="replace"))
    fault = None if FIGURE_SUMMARY.match(summaries[label]) else summaries[label]
    if fault is None and other:
        raise TableError(f"{log}: unparsed line {other[0]!r}")
    if fault is None and "cpu_s" not in figures:
        raise TableError(f"{log}: no cpu_s")
    return header | {"bench": bench, "folder": folder, "figures": figures, "fault": fault,
                     "message": other[-1] if other else ""}


def read_case(case, benches=BENCHES):
    case = Path(case)
    if not case.is_dir():
        raise TableError(f"{case}: missing")
    summaries = read_summaries(case.parent / f"{case.name}.log")
    runs = {bench: read_run(case, bench, summaries) for bench in benches}
    first = runs[benches[0]]
    for run in runs.values():
        if run["point"] != first["point"] or run["process"] != first["process"]:
            raise TableError(f"{case}: benches ran at different points ({first['point']}, {run['point']})")
    return {"name": case.name, "folder": case, "point": first["point"], "corner": first["corner"],
            "process": first["process"], "conditions": first["conditions"], "runs": runs}


# ROWS

def read_rows(config):
    config = Path(config)
    if not config.is_file():
        raise TableError(f"{config}: missing")
    text = tomllib.loads(config.read_text())
    rows = list(text.get("spec", []))
    if "include" in text:
        included = config.parent.parent / text["include"]
        if not included.is_file():
            raise TableError(f"{included}: missing")
        rows = list(tomllib.loads(included.read_text()).get("spec", [])) + rows
    return rows


def read_pending(config):
    """Rows that stand in the configuration's pending list, open at the CI corners."""
    path = Path(config).parent / "pending"
    if not path.is_file():
        return set()
    return {match[1] for line in path.read_text().splitlines() if (match := re.match(r"^\S+:spec:(\w+)\s", line))}


def row_bench(row):
    return row.get("figure", "").partition(".")[0]


def applies(row, case):
    """Whether the row's own conditions and corners hold for this crossing run."""
    for name, value in row.get("at", {}).items():
        wanted = value if isinstance(value, list) else [value]
        held = case["conditions"].get(name.lower())
        if held is None or not any(math.isclose(held, float(item), abs_tol=TOLERANCE) for item in wanted):
            return False
    return not row.get("corners") or case["corner"] in row["corners"]


def limit_text(row):
    parts = [f"at least {row['min']:g}"] if "min" in row else []
    parts += [f"at most {row['max']:g}"] if "max" in row else []
    if not parts:
        raise TableError(f"row {row['name']} has no limit")
    return ", ".join(parts)


def judge(row, case):
    """{'value', 'status', 'excess'}; excess is how far past the limit, 0 when met."""
    run = case["runs"][row_bench(row)]
    name = row["figure"].partition(".")[2]
    if run["fault"] is not None and name not in run["figures"]:
        return {"value": None, "status": "run failed", "excess": None}
    if name not in run["figures"]:
        raise TableError(f"{run['folder']}/command.log: no figure {name} for row {row['name']}")
    value = run["figures"][name]
    excess = max(row["min"] - value if "min" in row else 0.0, value - row["max"] if "max" in row else 0.0)
    status = "met" if excess <= 0 else "missed"
    if run["fault"] is not None:
        status += ", run failed"
    return {"value": value, "status": status + " (stretch)" * bool(row.get("stretch")), "excess": max(excess, 0.0)}


# TABLE

def number(value):
    return "none" if value is None else f"{value:.4g}"


def verdict_text(verdict):
    if verdict["value"] is None:
        return verdict["status"]
    return f"{number(verdict['value'])} {verdict['status']}"


def conditions_text(case):
    held = case["conditions"]
    return (f"{case['process']}, {held['vdd']:g} V, {held['temp']:g} C, R x{held['rscale']:g}, "
            f"C x{held['cscale']:g}, wire {held['wire_ff']:g} fF")


def list_table(header, lines):
    out = [".. list-table::", "   :header-rows: 1", ""]
    for line in [header] + lines:
        out.append(f"   * - {line[0]}")
        out += [f"     - {cell}".rstrip() for cell in line[1:]]
    return out + [""]


def build(cases, rows, commit, pending=frozenset()):
    judged = [row for row in rows if row_bench(row) in BENCHES]
    used = [row for row in judged if any(applies(row, case) for case in cases)]
    left = [row for row in judged if row not in used]
    verdicts = {(row["name"], case["name"]): judge(row, case) if applies(row, case) else NOT_HELD
                for row in used for case in cases}

    lines = ["Corner crossings", "================", ""]
    lines += [
        "We run each block's shortest testbench once at the crossings of process, supply, temperature and "
        "passives that the specification's ranges allow and the CI corners do not reach. The figures come from "
        "the schematics on transistors, pre-layout, with the corner's wire load on each local net standing in "
        "for layout.", "",
        f"This file is generated by ``doc/crossings_table.py`` (``make crossings``) from the ``signoff sim`` "
        f"runs in ``{Path(cases[0]['folder']).parent}``, made on a copy of commit ``{commit[:12]}``. The limits "
        "are the configuration's own rows.", ""]

    lines += ["Crossings", "---------", ""]
    header = ["Run", "Point", "Conditions", *(f"{bench} CPU (s)" for bench in BENCHES)]
    lines += list_table(header, [[f"``{case['name']}``", f"``{case['point']}``", conditions_text(case),
                                  *(number(case["runs"][bench]["figures"].get("cpu_s")) for bench in BENCHES)]
                                 for case in cases])

    lines += ["Rows", "----", ""]
    header = ["Row", "Block", "Limit", *(f"``{case['name']}``" for case in cases)]
    body = []
    for row in used:
        unit = f" {row['unit']}" if row.get("unit") else ""
        body.append([f"``{row['name']}``", row.get("cell", ""), limit_text(row) + unit,
                     *(verdict_text(verdicts[(row["name"], case["name"])]) for case in cases)])
    lines += list_table(header, body)
    if left:
        lines += ["These rows hold under conditions the crossing runs do not set, so they are not judged here: "
                  + ", ".join(f"``{row['name']}`` ({row_condition(row)})" for row in left) + ".", ""]

    lines += dco_section(cases)

    misses = [(row, case, verdicts[(row["name"], case["name"])]) for row in used for case in cases
              if verdicts[(row["name"], case["name"])]["status"].startswith("missed")]
    failures = [(case, run) for case in cases for run in case["runs"].values() if run["fault"] is not None]
    lines += ["Misses and failed runs", "----------------------", ""]
    if not misses and not failures:
        lines += ["Every row is met at every crossing.", ""]
    for row, case, verdict in misses:
        unit = f" {row['unit']}" if row.get("unit") else ""
        known = " The row is pending at the CI corners." if row["name"] in pending else ""
        lines.append(f"- ``{row['name']}`` at ``{case['name']}``: {number(verdict['value'])}{unit} against "
                     f"{limit_text(row)}{unit}, {number(verdict['excess'])}{unit} past the limit.{known}")
    for case, run in failures:
        message = f" The bench's last line: ``{run['message']}``." if run["message"] else ""
        lines.append(f"- The {run['bench']} bench failed at ``{case['name']}``: {run['fault']}.{message}")
    if misses or failures:
        lines.append("")
    return "\n".join(lines).rstrip() + "\n", bool(misses or failures)


def row_condition(row):
    parts = [f"{name} = {value}" for name, value in row.get("at", {}).items()]
    parts += [f"corners {', '.join(row['corners'])}"] if row.get("corners") else []
    return ", ".join(parts)


def dco_section(cases):
    lines = ["DCO range", "---------", ""]
    header = ["Figure", "Unit", *(f"``{case['name']}``" for case in cases)]
    body = [[label, unit, *(number(case["runs"]["dco"]["figures"].get(name)) for case in cases)]
            for name, label, unit in DCO_FIGURES]
    lines += list_table(header, body)
    spread = []
    for name, label in (("fmax_ghz", "top code"), ("fmin_ghz", "bottom code")):
        values = [(case["runs"]["dco"]["figures"][name], case["name"]) for case in cases
                  if name in case["runs"]["dco"]["figures"]]
        if len(values) == len(cases) > 1:
            fastest, slowest = max(values), min(values)
            spread.append(f"{fastest[0] / slowest[0]:.3g} at the {label} (``{fastest[1]}`` over ``{slowest[1]}``)")
    if spread:
        lines += ["The spread of frequency at one code over these crossings is " + " and ".join(spread) + ".", ""]
    return lines


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(description="table of the corner-crossing runs")
    parser.add_argument("cases", nargs="+", help="signoff sim --out folders, each beside its NAME.log")
    parser.add_argument("--config", required=True, help="the configuration the runs used")
    parser.add_argument("--commit", required=True, help="commit of the tree the runs used")
    parser.add_argument("--output", required=True)
    args = parser.parse_args(argv)
    try:
        cases = [read_case(case) for case in args.cases]
        text, short = build(cases, read_rows(args.config), args.commit, read_pending(args.config))
    except TableError as error:
        print(f"crossings table: {error}", file=sys.stderr)
        return 2
    Path(args.output).write_text(text)
    if short:
        print(f"crossings table: a row is missed or a run failed, see {args.output}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
