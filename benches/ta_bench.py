#!/usr/bin/env python3
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import measure as waveform  # noqa: E402
from benches import spice  # noqa: E402

GAIN = 8.0
SIGMA_VTH = 0.025           # V, over sqrt(nfin)
SEEDS = range(1, 9)
RESIDUE_FRACTIONS = (0.04, 0.2, 0.36, 0.52, 0.68, 0.84, 1.0, 1.16)   # of tau_c, the redundant range and a margin
SLOT = 1.6e-9               # one conversion
FIRST = 0.3e-9              # first edge, after the supply ramp
EDGE = 20e-12
HIGH_A = 1.3e-9             # in_a holds the rings' run, in_b may fall earlier
HIGH_B = 0.5e-9
WARM_UP_GAP = 250e-12       # ring A alone runs fast for this long in the first conversion
STEP = 4e-12                # largest step: gaps agree with a 1 ps run within 0.1 ps
STOP_LIMIT = 1.2e-9
AMPLIFIER = "time_amp"
FINE_LINE = "fine_line"
# The amplifier's outputs drive only the fine line's start and stop tapers, so the bench loads them
# with those tapers alone, cut from the fine line's netlist; the line and its arbiters sit behind
# them and cost most of the run.
LOAD = "fine_line_input"
LOAD_INPUTS = ("start", "stop")
TAPER_STAGES = 4
RAILS = ("vdd", "vss", "0")
PROBES = ["v(res_a)", "v(res_b)", "v(amp_a)", "v(amp_b)", "v(xta.n1a)", "v(xta.n2a)",
          "v(xta.n1b)", "v(xta.n2b)", "v(xta.sn)", "v(xta.swn)", "v(xta.arm)",
          "v(xta.go_a)", "v(xta.go_b)"]


class BenchError(spice.BenchError):
    pass


# NETLIST READING

def logical_lines(path, seen=None):
    """Lines of a netlist with continuations joined, comments dropped and includes followed."""
    path = Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        return []
    seen.add(path.resolve())
    try:
        raw = path.read_text().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from error
    lines = []
    for text in raw:
        text = text.split("$")[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.lstrip().startswith("+"):
            if not lines:
                raise BenchError(f"{path}: continuation with no line before it")
            lines[-1] += " " + text.lstrip()[1:].strip()
            continue
        words = text.split()
        if words[0].lower() in (".include", ".inc"):
            name = words[1].strip("'\"")
            target = Path(name) if os.path.isabs(name) else path.parent / name
            lines.extend(logical_lines(target, seen))
            continue
        lines.append(text.strip())
    return lines


def read_subcircuits(path):
    """name -> (ports, body lines) for every .subckt in a netlist and what it includes."""
    cells = {}
    current = None
    for line in logical_lines(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise BenchError(f"nested .subckt {words[1]} in {current}")
            if len(words) < 2:
                raise BenchError(f"garbled .subckt line: {line}")
            current = words[1].lower()
            ports = [word.lower() for word in words[2:] if "=" not in word]
            cells[current] = (ports, [])
        elif keyword == ".ends":
            if current is None:
                raise BenchError(".ends with no .subckt")
            current = None
        elif current is not None:
            cells[current][1].append(line)
    if current is not None:
        raise BenchError(f".subckt {current} has no .ends")
    return cells


# FLATTENING

NODE_COUNT = {"n": 4, "c": 2, "r": 2}


def flatten(cells, name, prefix="", mapping=None):
    """Device lines of one subcircuit with every instance expanded and its nodes renamed."""
    name = name.lower()
    if name not in cells:
        raise BenchError(f"no subcircuit {name}")
    ports, body = cells[name]
    mapping = {} if mapping is None else mapping

    def node(local):
        local = local.lower()
        if local == "0":
            return "0"
        if local in mapping:
            return mapping[local]
        return f"{prefix}{local}" if prefix else local

    devices = []
    for line in body:
        words = line.split()
        kind = words[0][0].lower()
        label = words[0][1:].lower()
        if kind == "x":
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) < 2:
                raise BenchError(f"garbled instance: {line}")
            child = nodes[-1].lower()
            if child not in cells:
                raise BenchError(f"instance of unknown subcircuit {child}: {line}")
            child_ports = cells[child][0]
            if len(nodes) - 1 != len(child_ports):
                raise BenchError(f"{line}: {len(nodes) - 1} nodes for {len(child_ports)} ports")
            child_map = {port: node(local) for port, local in zip(child_ports, nodes[:-1])}
            devices.extend(flatten(cells, child, f"{prefix}{label}_", child_map))
        elif kind in NODE_COUNT:
            count = NODE_COUNT[kind]
            if len(words) < count + 2:
                raise BenchError(f"garbled device line: {line}")
            nodes = [node(word) for word in words[1:count + 1]]
            devices.append(" ".join([kind.upper() + prefix + label] + nodes + words[count + 1:]))
        else:
            raise BenchError(f"device kind {words[0][0]} not handled: {line}")
    return devices


def fins(line):
    match = re.search(r"\bnfin\s*=\s*([0-9]+)", line, re.IGNORECASE)
    if not match or int(match.group(1)) < 1:
        raise BenchError(f"device without a fin count: {line}")
    return int(match.group(1))


def mismatch_lines(devices, rng, sigma=SIGMA_VTH):
    """Each transistor line with a delvtrand drawn at sigma / sqrt(nfin), in line order."""
    lines = []
    for line in devices:
        if line[0].upper() == "N":
            if "delvtrand" in line.lower():
                raise BenchError(f"device already carries a delvtrand: {line}")
            shift = rng.normal(0.0, sigma / np.sqrt(fins(line)))
            line = f"{line} delvtrand={shift:.6e}"
        lines.append(line)
    return lines


def mismatched_copy(cells, name, copy_name, rng):
    """A flat copy of one subcircuit with a threshold shift on every transistor."""
    ports = cells[name.lower()][0]
    lines = mismatch_lines(flatten(cells, name), rng)
    return "\n".join([f".subckt {copy_name} {' '.join(ports)}", *lines, f".ends {copy_name}", ""])


# LOAD

def taper_devices(devices, inputs=LOAD_INPUTS, stages=TAPER_STAGES):
    """Inverters from the rails driven stage by stage from the inputs, with the gate dummies and
    wire capacitors on their nets."""
    rails = set(RAILS)
    nets = {net.lower() for net in inputs}
    current = set(nets)
    transistors = [line.split() for line in devices if line[0].upper() == "N"]
    for _ in range(stages):
        driven = {words[1].lower() for words in transistors
                  if words[2].lower() in current and words[3].lower() in rails and words[1].lower() not in rails}
        current = driven - nets
        if not current:
            raise BenchError(f"the input taper ends after fewer than {stages} stages")
        nets |= current
    kept = []
    for line in devices:
        words = line.split()
        kind = words[0][0].upper()
        if kind == "N":
            drain, gate, source = (word.lower() for word in words[1:4])
            if gate in nets and {drain, source} <= nets | rails:
                kept.append(line)
        elif kind == "C":
            ends = {word.lower() for word in words[1:3]}
            if ends <= nets | rails and ends & nets:
                kept.append(line)
    return kept


def load_copy(cells, name, copy_name, rng=None):
    """The input tapers of one subcircuit as a subcircuit of its rails and inputs, mismatched if rng."""
    ports = cells[name.lower()][0]
    missing = [port for port in RAILS[:2] + LOAD_INPUTS if port not in ports]
    if missing:
        raise BenchError(f"{name} has no port {', '.join(missing)}")
    lines = taper_devices(flatten(cells, name))
    if rng is not None:
        lines = mismatch_lines(lines, rng)
    return "\n".join([f".subckt {copy_name} {' '.join(RAILS[:2] + LOAD_INPUTS)}", *lines,
                      f".ends {copy_name}", ""])


# DECK

def pwl(times, duration):
    """A source that idles at vdd and is low for the duration from each time."""
    points = [(0.0, 1)]
    for start in times:
        points += [(start, 1), (start + EDGE, 0), (start + duration, 0), (start + duration + EDGE, 1)]
    return " ".join(f"{time:.6e} {'{vdd}' if high else '0'}" for time, high in points)


def schedule(tau_c):
    """Edge times of in_a's and in_b's sources; slot 0 is a warm-up with ring A alone first."""
    residues = [WARM_UP_GAP] + [fraction * tau_c for fraction in RESIDUE_FRACTIONS]
    starts = [FIRST + index * SLOT for index in range(len(residues))]
    return starts, residues


def write_run(folder, name, header, netlist, vdd, tau_c, step, mismatch=None):
    starts, residues = schedule(tau_c)
    source_a = pwl(starts, HIGH_A)
    source_b = pwl([start + residue for start, residue in zip(starts, residues)], HIGH_B)
    drivers = mismatch["drivers"] if mismatch else ["", "", "", ""]
    text = spice.fill(
        "ta_convert.sp", header=header, netlist=netlist,
        cells=f".include {mismatch['file'] if mismatch else NOMINAL_FILE}",
        pwl_a=source_a, pwl_b=source_b,
        driver_a_p=drivers[0], driver_a_n=drivers[1], driver_b_p=drivers[2], driver_b_n=drivers[3],
        amplifier=mismatch["amplifier"] if mismatch else AMPLIFIER,
        load=mismatch["load"] if mismatch else LOAD,
        stop=f"{starts[-1] + SLOT:.6e}", step=f"{step:.3e}", data=f"{name}.dat")
    spice.write_deck(folder, name, text)
    return starts


NOMINAL_FILE = "load_nominal.sp"


def write_nominal(folder, netlist):
    """The fine line's input tapers without mismatch, for the nominal run."""
    (Path(folder) / NOMINAL_FILE).write_text(load_copy(read_subcircuits(netlist), FINE_LINE, LOAD))


def write_mismatch(folder, netlist, seed):
    """Flat mismatched copies of the amplifier and the fine line's input tapers, and the driver shifts."""
    cells = read_subcircuits(netlist)
    rng = np.random.default_rng(seed)
    amplifier = f"{AMPLIFIER}_seed{seed}"
    load = f"{LOAD}_seed{seed}"
    text = mismatched_copy(cells, AMPLIFIER, amplifier, rng)
    text += load_copy(cells, FINE_LINE, load, rng)
    path = Path(folder) / f"mismatch_seed{seed}.sp"
    path.write_text(text)
    drivers = [f"delvtrand={rng.normal(0.0, SIGMA_VTH / 2.0):.6e}" for _ in range(4)]
    return {"file": path.name, "amplifier": amplifier, "load": load, "drivers": drivers}


# WAVEFORM MEASURES

def first_after(edges, start, stop=np.inf):
    inside = edges[(edges >= start) & (edges < stop)]
    if inside.size == 0:
        return None
    return float(inside[0])


def read_run(folder, name, vdd, starts):
    """Residue, gap, ring stop time and ring periods of each conversion in one run."""
    time, columns = waveform.read_wrdata(Path(folder) / f"{name}.dat", PROBES)
    waves = dict(zip([probe[2:-1] for probe in PROBES], columns))
    half = vdd / 2.0
    rise = {key: waveform.crossings(time, value, half, True) for key, value in waves.items()}
    fall = {key: waveform.crossings(time, value, half, False) for key, value in waves.items()}
    conversions = []
    for index, start in enumerate(starts):
        window = (start, start + SLOT)
        edge = {key: first_after(rise[key], *window) for key in ("res_a", "res_b", "amp_a", "amp_b")}
        if edge["res_a"] is None or edge["res_b"] is None:
            raise BenchError(f"{name}: no input edge in conversion {index}")
        missing = [key for key in ("amp_a", "amp_b") if edge[key] is None]
        if missing:
            raise BenchError(f"{name}: no {' or '.join(missing)} in conversion {index}")
        stops = [first_after(fall[key], edge["res_a"], window[1]) for key in ("xta.go_a", "xta.go_b")]
        if None in stops:
            raise BenchError(f"{name}: a ring did not stop in conversion {index}")
        conversions.append({
            "residue": edge["res_b"] - edge["res_a"],
            "gap": edge["amp_b"] - edge["amp_a"],
            "stop": max(stops) - edge["res_a"],
            "edges": edge,
        })

    # fast period: ring A alone in the warm-up conversion
    first = conversions[0]["edges"]
    fast = rise["xta.n1a"][(rise["xta.n1a"] > first["res_a"]) & (rise["xta.n1a"] < first["res_b"])]
    if fast.size < 3:
        raise BenchError(f"{name}: too few fast-mode edges of ring A")
    fast_period = float(np.median(np.diff(fast[1:])))

    # slow period: like edges of both rings once the switch has settled, until each ring parks
    settled = waveform.crossings(time, waves["xta.swn"], 0.95 * vdd, True)
    windows = []
    for index, start in enumerate(starts):
        begin = first_after(settled, start, start + SLOT)
        if begin is None:
            raise BenchError(f"{name}: the switch did not settle in conversion {index}")
        windows.append((begin, start + SLOT))
    ring_nodes = ("xta.n1a", "xta.n2a", "xta.n1b", "xta.n2b")
    slow = [step for begin, end in windows for node in ring_nodes for edges in (rise[node], fall[node])
            for step in np.diff(edges[(edges > begin) & (edges < end)])]
    # Where the capture stops the rings within one slow period of the switch settling (ss_hot with
    # doubled wire loads), the period is taken as twice the spacing of opposite edges.
    if not slow:
        for begin, end in windows:
            for node in ring_nodes:
                edges = np.sort(np.concatenate([rise[node], fall[node]]))
                slow.extend(2 * np.diff(edges[(edges > begin) & (edges < end)]))
    if not slow:
        raise BenchError(f"{name}: no two ring edges after the switch")
    return conversions[1:], fast_period, float(np.median(slow))


# GAIN

def gain_error(residues, gaps, gain=GAIN):
    """Worst |slope/gain - 1| in percent over adjacent residues, with every slope.

    residues and gaps are sequences of equal-length sequences, one a seed.
    """
    slopes = []
    if len(residues) == 0 or len(residues) != len(gaps):
        raise BenchError("no residues, or residues and gaps of different counts")
    for seed_residues, seed_gaps in zip(residues, gaps):
        seed_residues = np.asarray(seed_residues, dtype=float)
        seed_gaps = np.asarray(seed_gaps, dtype=float)
        if seed_residues.ndim != 1 or seed_residues.shape != seed_gaps.shape or seed_residues.size < 2:
            raise BenchError("each seed needs at least two residues, each with one gap")
        if not (np.all(np.isfinite(seed_residues)) and np.all(np.isfinite(seed_gaps))):
            raise BenchError("a residue or gap is not a number")
        steps = np.diff(seed_residues)
        if np.any(steps <= 0):
            raise BenchError("residues must rise from one conversion to the next")
        slopes.extend(np.diff(seed_gaps) / steps)
    slopes = np.array(slopes)
    return float(100.0 * np.max(np.abs(slopes / gain - 1.0))), slopes


def input_offset(residues, gaps, gain=GAIN):
    """Mean of gap/gain - residue over every conversion."""
    if len(residues) == 0 or len(residues) != len(gaps):
        raise BenchError("no conversions, or residues and gaps of different counts")
    residues = np.concatenate([np.asarray(values, dtype=float) for values in residues])
    gaps = np.concatenate([np.asarray(values, dtype=float) for values in gaps])
    if residues.size == 0 or residues.shape != gaps.shape:
        raise BenchError("no conversions, or residues and gaps of different counts")
    return float(np.mean(gaps / gain - residues))


# BENCH

def measure_runs(folder, header, netlist, vdd, tau_c, seeds, step):
    """Nominal run and one run a seed, two at a time; returns per-run results and CPU seconds."""
    folder = spice.prepare(folder)
    jobs = []
    write_nominal(folder, netlist)
    starts = write_run(folder, "ta_nominal", header, netlist, vdd, tau_c, step)
    jobs.append("ta_nominal")
    for seed in seeds:
        mismatch = write_mismatch(folder, netlist, seed)
        write_run(folder, f"ta_seed{seed}", header, netlist, vdd, tau_c, step, mismatch)
        jobs.append(f"ta_seed{seed}")
    cpu = spice.run_all([(folder, name) for name in jobs], width=spice.RUN_WIDTH)
    results = {name: read_run(folder, name, vdd, starts) for name in jobs}
    return results, float(sum(cpu))


def coarse_delay(folder, header, netlist, step=STEP):
    """tau_c of the coarse line at this corner, and the CPU seconds it took."""
    text = spice.fill("ta_tau.sp", header=header, netlist=netlist, step=f"{step:.3e}")
    cpu = spice.run(folder, "ta_tau", text)
    return spice.measures(folder, "ta_tau", ["tau_c"])["tau_c"], cpu


def measure(folder, header, netlist, vdd, seeds=SEEDS, tau_c=None, step=STEP):
    """Gain error over the residue range under mismatch, offset and ring periods of time_amp.

    tau_c sets the residue range; without it the bench measures the coarse line's own.
    """
    tau_cpu = 0.0
    if tau_c is None:
        tau_c, tau_cpu = coarse_delay(spice.prepare(folder), header, netlist, step)
    results, cpu = measure_runs(folder, header, netlist, vdd, tau_c, list(seeds), step)
    return summarize(results, list(seeds), tau_c, cpu + tau_cpu)


def summarize(results, seeds, tau_c, cpu):
    """The bench's figures from the nominal run and the seeded runs."""
    nominal, fast_period, slow_period = results["ta_nominal"]
    seeded = [results[f"ta_seed{seed}"][0] for seed in seeds]
    residues = [[conversion["residue"] for conversion in run] for run in seeded]
    gaps = [[conversion["gap"] for conversion in run] for run in seeded]
    error, slopes = gain_error(residues, gaps)
    nominal_residues = [conversion["residue"] for conversion in nominal]
    nominal_gaps = [conversion["gap"] for conversion in nominal]
    nominal_error, nominal_slopes = gain_error([nominal_residues], [nominal_gaps])
    stops = [conversion["stop"] for run in [nominal] + seeded for conversion in run]
    return {
        "gain_error_pct": error,
        "gain_min": float(slopes.min()),
        "gain_max": float(slopes.max()),
        "offset_ps": input_offset(residues, gaps) * 1e12,
        "fast_period_ps": fast_period * 1e12,
        "slow_period_ps": slow_period * 1e12,
        "ratio": slow_period / fast_period,
        "stop_ps": max(stops) * 1e12,
        "nominal_gain": float(np.polyfit(nominal_residues, nominal_gaps, 1)[0]),
        "nominal_gain_error_pct": nominal_error,
        "nominal_slopes": [float(slope) for slope in nominal_slopes],
        "nominal_gain_min": float(np.min(nominal_slopes)),
        "nominal_gain_max": float(np.max(nominal_slopes)),
        "nominal_offset_ps": input_offset([nominal_residues], [nominal_gaps]) * 1e12,
        "nominal": [(conversion["residue"] * 1e12, conversion["gap"] * 1e12) for conversion in nominal],
        "seed_slopes": [[float(slope) for slope in np.diff(gap) / np.diff(residue)]
                        for residue, gap in zip(residues, gaps)],
        "seed_transfers": [([value * 1e12 for value in residue], [value * 1e12 for value in gap])
                           for residue, gap in zip(residues, gaps)],
        "tau_c_ps": tau_c * 1e12,
        "cpu_s": cpu,
    }


def nominal_gain_lines(result):
    """The nominal local-gain curve point by point, and its extremes, as bench lines."""
    lines = [f"# nominal local gain {slope:6.3f} from {low:6.2f} to {high:6.2f} ps"
             for (low, _), (high, _), slope in zip(result["nominal"], result["nominal"][1:],
                                                   result["nominal_slopes"])]
    return lines + [f"ta_gain_nominal_min = {result['nominal_gain_min']:.3f}",
                    f"ta_gain_nominal_max = {result['nominal_gain_max']:.3f}"]


def main():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    folder = os.environ.get("SIGNOFF_DIR")
    if not (header and netlist and folder):
        sys.exit("ta_bench: SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must be set")
    vdd = float(os.environ.get("SIGNOFF_VDD") or spice.supply(header))
    try:
        result = measure(Path(folder) / "ta", header, netlist, vdd)
    except (spice.BenchError, waveform.MeasureError) as error:
        sys.exit(f"ta_bench: {error}")
    for residue, gap in result["nominal"]:
        print(f"# nominal residue {residue:6.2f} ps  gap {gap:7.2f} ps  gap/8 {gap / 8:6.2f} ps")
    for line in nominal_gain_lines(result):
        print(line)
    print(f"ta_tau_c_ps = {result['tau_c_ps']:.3f}")
    print(f"ta_nominal_gain = {result['nominal_gain']:.4f}")
    print(f"ta_nominal_offset_ps = {result['nominal_offset_ps']:.3f}")
    for key in ("gain_error_pct", "gain_min", "gain_max", "offset_ps", "fast_period_ps",
                "slow_period_ps", "ratio", "stop_ps"):
        print(f"ta_{key} = {result[key]:.4f}")
    print(f"cpu_s = {result['cpu_s']:.1f}")
    if result["stop_ps"] > STOP_LIMIT * 1e12:
        print(f"# rings ran {result['stop_ps']:.0f} ps, over {STOP_LIMIT * 1e12:.0f} ps")


if __name__ == "__main__":
    main()
