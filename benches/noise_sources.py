#!/usr/bin/env python3
import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import block_fits, dco_bench, refrx_bench, spice  # noqa: E402
from benches import measure as measure_module  # noqa: E402
from model import oscillator_noise, parameters  # noqa: E402

TARGET_HZ = 5.0e9
DIV_M = 2
KICKED_NODE = "ring_a"
RING_NODES = ("ring_a", "ring_b", "ring_c")

# ISF RUN
STEPS_PER_CYCLE = 200
STARTUP_CYCLES = 10         # the ring's period settles within about ten cycles
PRE_CYCLES = 13             # unkicked run that places the kicks and gives the bias points
KICK_PHASES = 30
KICK_SPACING = 3            # cycles from one kick to the next; a kick settles within one
KICK_CHARGE_C = 1.5e-15     # about 1% of the charge a ring node swings in a cycle
KICK_WIDTH_S = 2e-12
LINEARITY_PHASES = (0.9, 0.4)  # near the ISF's peaks, where its slope is small
SETTLE_PERIODS = 1.5        # edges this soon after a kick are left out of the fit
TAIL_CYCLES = 1
KNOT_CYCLES = 12            # knot spacing of the spline that follows the period's slow drift

# RUN ORDER
# The ISF runs take about as long as a chunk of the fits' TDC sweep and wait for the DCO table,
# so they start with the chunks; the short stage and edge runs fill the lanes after them.
ISF_RANK = block_fits.SWEEP_RANK
PATH_RANK = block_fits.ENDS_RANK + 1

# DEVICE NOISE
BIAS_POINTS = 48
NOISE_START_HZ = 1e3
NOISE_STOP_HZ = 1e11
NOISE_POINTS_PER_DECADE = 5
FLICKER_HZ = 1e4            # the 1/f part is read here
WHITE_HZ = (3e8, 3e9)       # and the white part averaged over this band
CAL_OHM = 10e3
NUDGE_V = 1e-3
MOST_REPLACED = 4            # spectra of the 2 x 48 that may take their neighbours' level


class BenchError(spice.BenchError):
    pass


# KICK PLAN

def kick_plan(first_edge_s, period_s, phases=KICK_PHASES, spacing=KICK_SPACING):
    """Kick times (pulse centres), charges and phases: phases spread over the cycle in a
    scrambled order, then a full and a half charge at each linearity phase. Each kick comes at
    the first cycle that leaves at least spacing periods after the one before."""
    order = [(7 * index) % phases for index in range(phases)]
    wanted = [(position + 0.5) / phases for position in order]
    charges = [KICK_CHARGE_C] * phases
    for phase in LINEARITY_PHASES:
        wanted += [phase, phase]
        charges += [KICK_CHARGE_C, KICK_CHARGE_C / 2]
    times, earliest = [], first_edge_s + period_s
    for phase in wanted:
        cycle = np.ceil((earliest - first_edge_s) / period_s - phase)
        times.append(first_edge_s + (cycle + phase) * period_s)
        earliest = times[-1] + spacing * period_s
    return np.array(times), np.array(charges), np.array(wanted)


def kick_pwl(times, charges, width=KICK_WIDTH_S):
    """Triangular pulses of the given charges centred on the given times."""
    points = [(0.0, 0.0)]
    for centre, charge in zip(times, charges):
        peak = 2 * charge / width
        points += [(centre - width / 2, 0.0), (centre, peak), (centre + width / 2, 0.0)]
    return " ".join(f"{time:.9e} {value:.6e}" for time, value in points)


# EDGE FIT

def drift_terms(count, last, knot_cycles):
    """Quadratic spline in the cycle count: the period may drift slowly, never step."""
    knots = np.arange(knot_cycles, last, knot_cycles)
    scaled = count / last
    return [scaled, scaled ** 2] + [(max(count - knot, 0.0) / last) ** 2 for knot in knots]


def kick_shifts(edge_sets, period_s, kick_times, settle_s, knot_cycles=KNOT_CYCLES):
    """Delay step (s) that each kick leaves in the ring's edges, and the fit's rms residual.

    edge_sets holds crossing times of several kinds (node and direction). Each kind is fitted
    against one cycle count with its own offset, a shared smooth drift of the period and one
    step per kick; edges closer than settle_s after a kick are left out.
    """
    kick_times = np.asarray(kick_times, dtype=float)
    if kick_times.size == 0 or not np.all(np.isfinite(kick_times)) \
            or np.any(np.diff(kick_times) <= settle_s):
        raise BenchError("kicks are missing or closer together than the settling time")
    if not np.isfinite(period_s) or period_s <= 0:
        raise BenchError("no period to count cycles with")
    if not edge_sets:
        raise BenchError("no edges")
    kinds = len(edge_sets)
    firsts = []
    for kind, edges in enumerate(edge_sets):
        edges = np.asarray(edges, dtype=float)
        if edges.size < 2 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
            raise BenchError(f"edge set {kind} is short, not finite or out of order")
        firsts.append(edges[0])
    origin = min(firsts)
    counts = []
    for kind, edges in enumerate(edge_sets):
        # one cycle count for every kind, from its own first edge and where that edge falls
        start = int(np.floor((firsts[kind] - origin) / period_s))
        counts.append(start + np.round((np.asarray(edges, dtype=float) - firsts[kind]) / period_s))
    last = max(float(np.max(count)) for count in counts)
    rows, times = [], []
    for kind, edges in enumerate(edge_sets):
        for edge, count in zip(np.asarray(edges, dtype=float), counts[kind]):
            since = edge - kick_times
            if np.any((since >= 0) & (since < settle_s)):
                continue
            rows.append(np.concatenate([np.eye(kinds)[kind], drift_terms(count, last, knot_cycles),
                                        since >= settle_s]))
            times.append(edge - origin)
    matrix = np.array(rows, dtype=float)
    if matrix.shape[0] < 2 * matrix.shape[1]:
        raise BenchError(f"{matrix.shape[0]} edges for {matrix.shape[1]} unknowns")
    solution, _, rank, _ = np.linalg.lstsq(matrix, np.array(times), rcond=None)
    if rank < matrix.shape[1]:
        raise BenchError("edge fit is singular: a kick has no edges after it")
    residual = np.array(times) - matrix @ solution
    return solution[-kick_times.size:], float(np.sqrt(np.mean(residual ** 2)))


# ISF RUNS

def fine_units(fit):
    code = block_fits.code_for(fit["table"], fit["band5"], TARGET_HZ)
    return int(min(max(round(code), 0), 63))


def isf_deck(folder, name, header, netlist, band, fine, period_s, stop_s, kicks):
    text = spice.fill("dco_isf.sp", header=Path(header).resolve(), netlist=Path(netlist).resolve(),
                      controls=dco_bench.control_sources(band, fine, DIV_M),
                      band_ports=dco_bench.band_ports(), fine_ports=dco_bench.fine_ports(),
                      node=KICKED_NODE, kicks=kicks,
                      startup=dco_bench.startup_ic(band=band, fine_units=fine),
                      step=f"{period_s / STEPS_PER_CYCLE:.4g}", stop=f"{stop_s:.6e}", data=f"{name}.txt")
    spice.write_deck(folder, name, text)


def read_ring(folder, name, vdd):
    columns = [f"v(xdco.{node})" for node in RING_NODES] + ["i(vdco)"]
    time_s, values = measure_module.read_wrdata(Path(folder) / f"{name}.txt", columns)
    nodes = dict(zip(RING_NODES, values[:3]))
    edges = {(node, rising): measure_module.crossings(time_s, nodes[node], vdd / 2, rising)
             for node in RING_NODES for rising in (True, False)}
    return time_s, nodes, values[3], edges


def unkicked_cycle(time_s, nodes, current, edges, vdd):
    """Period, last rising edge of the kicked node, charge per node per cycle and the bias points."""
    rises = edges[(KICKED_NODE, True)]
    if rises.size < STARTUP_CYCLES:
        raise BenchError(f"ring gave {rises.size} rising edges in the unkicked run")
    cycles = 3
    period = float(np.mean(np.diff(rises[-cycles - 1:])))
    start, stop = rises[-cycles - 1], rises[-1]
    window = (time_s >= start) & (time_s <= stop)
    cycle_charge = -np.trapezoid(current[window], time_s[window]) / cycles
    phases = np.arange(BIAS_POINTS) / BIAS_POINTS
    sample_times = rises[-2] + phases * (rises[-1] - rises[-2])
    bias = {node: np.interp(sample_times, time_s, nodes[node]) for node in RING_NODES}
    # q_max is taken as the supply charge of one cycle shared by the nodes; it cancels in h2 and h3
    return {"period_s": period, "last_rise_s": float(rises[-1]),
            "q_max": cycle_charge / len(RING_NODES), "bias_phases": phases, "bias": bias,
            "power_w": cycle_charge * vdd / period}


def run_unkicked(folder, header, netlist, fit):
    """Unkicked run at the 5.0 GHz code, which places the kicks and gives the bias points."""
    vdd = spice.supply(header)
    band, fine = fit["band5"], fine_units(fit)
    guess = block_fits.fit_period(fit["table"], band, fine)
    isf_deck(folder, "isf_pre", header, netlist, band, fine, guess,
             (PRE_CYCLES + 0.5) * guess, "0 0")
    cpu = spice.run(folder, "isf_pre")
    cycle = unkicked_cycle(*read_ring(folder, "isf_pre", vdd), vdd)
    return {"band": band, "fine": fine, "cycle": cycle, "cpu_s": cpu}


def run_kicked(folder, header, netlist, unkicked):
    """The kicked run after the unkicked one; returns the kicks' phases, shifts and the cycle."""
    vdd = spice.supply(header)
    band, fine, cycle = unkicked["band"], unkicked["fine"], unkicked["cycle"]
    period = cycle["period_s"]

    # the kicked run starts exactly as the unkicked one, so the kick times hold in it
    times, charges, wanted = kick_plan(cycle["last_rise_s"], period)
    stop = times[-1] + (KICK_SPACING + TAIL_CYCLES) * period
    isf_deck(folder, "isf_kicks", header, netlist, band, fine, period, stop, kick_pwl(times, charges))
    cpu = spice.run(folder, "isf_kicks")
    time_s, nodes, current, edges = read_ring(folder, "isf_kicks", vdd)

    begin = cycle["last_rise_s"] - 2 * period
    edge_sets = [found[found > begin] for found in edges.values()]
    # an edge during the pulse's first half is already moved, so the kick counts from its start
    shifts, residual = kick_shifts(edge_sets, period, times - KICK_WIDTH_S / 2,
                                   SETTLE_PERIODS * period + KICK_WIDTH_S / 2)
    rises = edges[(KICKED_NODE, True)]
    phases = []
    for centre in times:
        before = rises[rises < centre]
        phases.append(((centre - before[-1]) / period) % 1.0)
    return {"band": band, "fine": fine, "cycle": cycle, "times": times, "charges": charges,
            "wanted": wanted, "phases": np.array(phases), "shifts_s": shifts,
            "residual_s": residual, "cpu_s": unkicked["cpu_s"] + cpu}


# RING STAGE NOISE

def subckt_lines(netlist, name):
    """Element lines of one subcircuit, continuations joined."""
    lines, inside = [], False
    for raw in Path(netlist).read_text().splitlines():
        line = raw.split("$")[0].rstrip()
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1].lower() == name:
            inside = True
            continue
        if inside and fields[0].lower() == ".ends":
            return lines
        if inside:
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif not line.startswith("*"):
                lines.append(line)
    raise BenchError(f"no subcircuit {name} in {netlist}")


def subckt_ports(netlist, name):
    for raw in Path(netlist).read_text().splitlines():
        fields = raw.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1].lower() == name:
            return fields[2:]
    raise BenchError(f"no subcircuit {name} in {netlist}")


def stage_netlist(netlist, output, supplies=("vdd", "vss")):
    """The devices and wire caps channel-connected to a ring node, with the node split into
    out_p (p devices) and out_n (n devices), its gate node renamed in and vss as ground."""
    devices = [line.split() for line in subckt_lines(netlist, "dco") if line[0].upper() == "N"]
    stage, reached, frontier = [], {output}, [output]
    while frontier:
        node = frontier.pop()
        for fields in devices:
            if fields in stage or node not in (fields[1], fields[3]):
                continue
            stage.append(fields)
            for other in (fields[1], fields[3]):
                if other not in reached and other not in supplies:
                    reached.add(other)
                    frontier.append(other)
    gates = {fields[2] for fields in stage} - set(supplies)
    if len(gates) != 1 or len(stage) < 2:
        raise BenchError(f"stage at {output} has {len(stage)} devices and gates {sorted(gates)}")
    internal = reached - {output}

    def rename(node, side):
        if node == output:
            return f"out_{side}"
        if node in gates:
            return "in"
        return "0" if node == "vss" else node

    lines, sides = [], {"p": 0, "n": 0}
    for fields in stage:
        side = "p" if fields[5].lower().startswith("pmos") else "n"
        sides[side] += 1
        nodes = [rename(node, side) for node in fields[1:5]]
        lines.append(" ".join([fields[0]] + nodes + fields[5:]))
    for line in subckt_lines(netlist, "dco"):
        fields = line.split()
        if fields[0][0].upper() == "C" and fields[1] in internal and fields[2] in supplies:
            lines.append(" ".join([fields[0], fields[1], rename(fields[2], "")] + fields[3:]))
    if not sides["p"] or not sides["n"]:
        raise BenchError(f"stage at {output} lacks a pull-up or a pull-down")
    return "\n".join(lines), gates.pop()


def noise_points(points, tag=""):
    """Control lines: the calibration, then both halves at each (index, input, output) bias
    point, each spectrum to its own file."""
    sweep = f"dec {NOISE_POINTS_PER_DECADE} {NOISE_START_HZ:g} {NOISE_STOP_HZ:g}"
    lines, plot = [f"noise v(sense_c) vcal {sweep}", "setplot noise1",
                   f"wrdata noise_{tag}cal.txt onoise_spectrum"], 1
    for index, level_in, level_out in points:
        lines += [f"alter vin dc={level_in:.6f}", f"alter vup dc={level_out:.6f}",
                  f"alter vdown dc={level_out:.6f}"]
        for side in "pn":
            plot += 2
            lines += [f"noise v(sense_{side}) vcal {sweep}", f"setplot noise{plot}",
                      f"wrdata noise_{tag}{side}{index}.txt onoise_spectrum"]
    return "\n".join(lines)


def read_spectrum(path):
    frequency, (density,) = measure_module.read_wrdata(path, ["onoise_spectrum"])
    if np.any(~np.isfinite(density)) or np.any(density < 0):
        raise BenchError(f"{path}: spectrum holds a negative or non-finite value")
    return frequency, density ** 2


def split_spectrum(frequency, power):
    """White level (A^2/Hz) over WHITE_HZ and the 1/f coefficient K (A^2) at FLICKER_HZ."""
    band = (frequency >= WHITE_HZ[0]) & (frequency <= WHITE_HZ[1])
    if not np.any(band) or frequency[0] > FLICKER_HZ:
        raise BenchError("noise sweep does not reach the white band or the flicker point")
    white = float(np.mean(power[band]))
    low = float(np.interp(np.log(FLICKER_HZ), np.log(frequency), power))
    return white, max(low - white, 0.0) * FLICKER_HZ


def flat(power):
    """A spectrum flat within 1e-4 from 1 kHz to 100 GHz, which no device here gives."""
    return bool(np.ptp(power) <= 1e-4 * np.max(power))


def replace_flat(spectra, count):
    """Give each flat spectrum the mean of the nearest sound spectra of its half on either side of
    the cycle, in place; returns the (side, index) keys replaced."""
    replaced = [key for key in sorted(spectra) if flat(spectra[key])]
    if len(replaced) > MOST_REPLACED:
        raise BenchError(f"{len(replaced)} stage noise spectra are flat after the 1 mV move, "
                         f"at most {MOST_REPLACED} may take their neighbours' level")
    for side, index in replaced:
        sound = [step for step in range(1, count) if (side, (index + step) % count) not in replaced]
        before = [step for step in range(1, count) if (side, (index - step) % count) not in replaced]
        if not sound or not before:
            raise BenchError(f"no sound stage noise spectrum of half {side} to stand in at point {index}")
        spectra[(side, index)] = (spectra[(side, (index + sound[0]) % count)]
                                  + spectra[(side, (index - before[0]) % count)]) / 2
    return replaced


def stage_deck(folder, name, header, netlist, points, tag=""):
    stage, _ = stage_netlist(netlist, KICKED_NODE)
    text = spice.fill("dco_stage_noise.sp", header=Path(header).resolve(), cal_ohm=f"{CAL_OHM:g}",
                      stage=stage, points=noise_points(points, tag))
    return spice.run(folder, name, text)


def check_calibration(path, header):
    _, power = read_spectrum(path)
    temperature = block_fits.header_temperature(header) + 273.15
    expected = 4 * 1.380649e-23 * temperature / CAL_OHM
    error = float(np.max(np.abs(power / expected - 1)))
    if error > 0.01:
        raise BenchError(f"noise readout of a {CAL_OHM:g} ohm resistor is off by {error:.1%}")
    return error


def run_stage_noise(folder, header, netlist, cycle):
    """White level and 1/f coefficient of each half of the stage at each bias point.

    At a few bias points with a half off, .noise gave a spectrum flat at 4kT/(1 mOhm) from 1 kHz
    to 100 GHz, the drain resistance's noise reaching the held node through the off device.
    One millivolt away the same half gave the level of its neighbours, so those points are run
    again with the output 1 mV higher. A spectrum still flat takes the mean of its nearest sound
    neighbours on the cycle, and more than MOST_REPLACED such spectra fail the bench.
    """
    _, gate = stage_netlist(netlist, KICKED_NODE)
    if gate not in cycle["bias"]:
        raise BenchError(f"the stage at {KICKED_NODE} is driven by {gate}, which the ISF run does not record")
    inputs = cycle["bias"][gate]
    outputs = cycle["bias"][KICKED_NODE]
    folder = Path(folder)
    cpu = stage_deck(folder, "dco_stage_noise", header, netlist, zip(range(len(inputs)), inputs, outputs))
    calibration_error = check_calibration(folder / "noise_cal.txt", header)

    spectra, moved = {}, []
    for index in range(len(inputs)):
        for side in "pn":
            frequency, spectra[(side, index)] = read_spectrum(folder / f"noise_{side}{index}.txt")
            if flat(spectra[(side, index)]) and index not in moved:
                moved.append(index)
    if moved:
        points = [(index, inputs[index], outputs[index] + NUDGE_V) for index in moved]
        cpu += stage_deck(folder, "dco_stage_noise_moved", header, netlist, points, "moved_")
        for index in moved:
            for side in "pn":
                frequency, spectra[(side, index)] = read_spectrum(folder / f"noise_moved_{side}{index}.txt")
    replaced = replace_flat(spectra, len(inputs))

    white, flicker = {"p": [], "n": []}, {"p": [], "n": []}
    for index in range(len(inputs)):
        for side in "pn":
            level, coefficient = split_spectrum(frequency, spectra[(side, index)])
            white[side].append(level)
            flicker[side].append(coefficient)
    return {"white": {side: np.array(values) for side, values in white.items()},
            "flicker": {side: np.array(values) for side, values in flicker.items()},
            "frequency": frequency, "spectra": spectra, "moved": moved, "replaced": replaced, "cpu_s": cpu,
            "calibration_error": calibration_error}


# EDGE NOISE OF A PATH
# Each stage sits in its own copy of the block, its input held by an ideal source at the level
# that puts its output at its switching point, and its output noise is integrated over
# EDGE_BAND_HZ. The edge moves by that noise over the slew at the threshold (from a transient
# of the block), and the stages of a path add in power.

EDGE_BAND_HZ = (1e6, 1e11)
EDGE_POINTS_PER_DECADE = 20
SWEEP_STEP_V = 0.002
SOURCE_OHM = 200
EDGE_S = 20e-12
EDGE_STEP_S = 1e-12


def path_deck(folder, name, header, netlist, copy, stage, vdd, level=None, sweep=False):
    """Sweep deck or noise deck of one stage; copy(held, read) gives the block's copy.
    Each stage has decks of its own, because the operating point of several copies together
    failed where each alone converged."""
    held, read = stage
    lines = [copy(held, read)]
    if held is not None:
        lines.append(f"Ehold {held} 0 sweep 0 1")
    if sweep:
        control = [f"dc vsweep 0 {vdd:.4f} {SWEEP_STEP_V:g}", f"wrdata {name}.txt v({read})"]
    else:
        span = f"dec {EDGE_POINTS_PER_DECADE} {EDGE_BAND_HZ[0]:g} {EDGE_BAND_HZ[1]:g}"
        control = ["op", f"wrdata {name}_op.txt v({read})", f"noise v({read}) vac {span}",
                   "setplot noise1", f"wrdata {name}.txt onoise_spectrum"]
    text = spice.fill("path_noise.sp", header=Path(header).resolve(), netlist=Path(netlist).resolve(),
                      level=f"{level or 0.0:.6f}", block="\n".join(lines), control="\n".join(control))
    spice.write_deck(folder, name, text)


def switching_level(path, read, vdd):
    """Held level that puts the stage's output at vdd/2."""
    sweep, (output,) = measure_module.read_wrdata(path, [f"v({read})"])
    crossing = np.concatenate([measure_module.crossings(sweep, output, vdd / 2, True),
                               measure_module.crossings(sweep, output, vdd / 2, False)])
    if crossing.size != 1:
        raise BenchError(f"{path}: output crosses vdd/2 {crossing.size} times over the sweep")
    return float(crossing[0])


def operating_level(folder, name, read):
    _, (level,) = measure_module.read_wrdata(Path(folder) / f"{name}_op.txt", [f"v({read})"])
    return float(level[0])


def integrated_noise(path):
    """rms output voltage over the noise sweep, from the spectrum by the trapezoid rule."""
    frequency, power = read_spectrum(path)
    if frequency[0] > EDGE_BAND_HZ[0] * 1.01 or frequency[-1] < EDGE_BAND_HZ[1] * 0.99:
        raise BenchError(f"{path}: spectrum does not span the band")
    return float(np.sqrt(np.trapezoid(power, frequency)))


def slew_at(time_s, value, threshold, rising, after_s):
    """|dV/dt| at the first crossing of the threshold after a time, from the samples around it."""
    crossing = measure_module.crossings(time_s, value, threshold, rising)
    crossing = crossing[crossing > after_s]
    if crossing.size == 0:
        raise BenchError("no edge crosses the threshold")
    index = int(np.searchsorted(time_s, crossing[0]))
    if index < 2 or index + 1 >= time_s.size:
        raise BenchError("edge too near the end of the run")
    return float(abs(value[index + 1] - value[index - 2]) / (time_s[index + 1] - time_s[index - 2]))


def edge_jitter(noise_v, slews):
    """Edge jitter (s rms) of stages in series, each its noise over its slew."""
    noise_v = np.asarray(noise_v, dtype=float)
    slews = np.asarray(slews, dtype=float)
    if noise_v.size == 0 or noise_v.shape != slews.shape:
        raise BenchError("one slew is needed for each stage's noise")
    if not (np.all(np.isfinite(noise_v)) and np.all(np.isfinite(slews))) or np.any(noise_v < 0) \
            or np.any(slews <= 0):
        raise BenchError("noise must be finite and non-negative, slews positive")
    return float(np.sqrt(np.sum((noise_v / slews) ** 2)))


def stage_noise(folder, name, header, netlist, copy, stage, vdd):
    """Output noise (V rms), switching threshold and CPU seconds of one stage of a path; a stage
    with nothing held switches at its own operating point."""
    held, read = stage
    level, cpu = None, 0.0
    if held is not None:
        path_deck(folder, f"{name}_sweep", header, netlist, copy, stage, vdd, sweep=True)
        cpu += spice.run(folder, f"{name}_sweep")
        level = switching_level(Path(folder) / f"{name}_sweep.txt", read, vdd)
    path_deck(folder, f"{name}_noise", header, netlist, copy, stage, vdd, level)
    cpu += spice.run(folder, f"{name}_noise")
    noise = integrated_noise(Path(folder) / f"{name}_noise.txt")
    threshold = vdd / 2 if held is not None else operating_level(folder, f"{name}_noise", read)
    return noise, threshold, cpu


def submit_path(lanes, folder, name, header, netlist, copy, stages):
    """A job for each stage of a path, side by side on the lanes, each in a folder of its own."""
    vdd = spice.supply(header)
    return [lanes.submit(PATH_RANK, stage_noise, spice.prepare(Path(folder) / f"{name}{index}"),
                         f"{name}{index}", header, netlist, copy, stage, vdd)
            for index, stage in enumerate(stages)]


def path_noise(jobs):
    """Output noise and switching threshold of each stage of a path, in order, and the CPU seconds."""
    noise, thresholds, cpu = [], [], 0.0
    for job in jobs:
        value, threshold, used = job.result()
        noise.append(value)
        thresholds.append(threshold)
        cpu += used
    return {"noise_v": noise, "thresholds": thresholds, "cpu_s": cpu}


# RECEIVER

REFRX_STAGES = ((None, "xrx.y"), ("y", "z"), ("z", "w"), ("w", "ref_clk"))
REFRX_EDGES = (("v(xrx.y)", False), ("v(xrx.z)", True), ("v(xrx.w)", False), ("v(ref_clk)", True))
REFRX_CYCLES = 3
LOGIC_FF = 2


def refrx_copy(netlist, held, read):
    """The whole receiver with its loads for the self-biased first stage, and each later stage
    with its own loads only, as in the TDC."""
    loads = ["Xstart vdd 0 ref_clk smid sout coarse_line_buf",
             "Xnext vdd 0 sout nmid nout coarse_line_buf",
             f"Clogic ref_clk 0 {{{LOGIC_FF}*cscale*1e-15}}"]
    if held is None:
        return "\n".join([f"Vsrc src 0 dc 0", f"Rsrc src in {SOURCE_OHM}",
                          "Xrx vdd 0 in ref_clk refrx"] + loads)
    lines = [local_copy(netlist, "refrx", read)]
    if read == "ref_clk":
        lines += loads[:1] + loads[2:]
    return "\n".join(lines)


def refrx_edges(folder, header, netlist):
    """Transient of the receiver over a few reference cycles, for the slews; its CPU seconds."""
    vdd = spice.supply(header)
    stop = refrx_bench.FIRST_EDGE_S + (REFRX_CYCLES + 0.9) / refrx_bench.REFERENCE_HZ
    text = spice.fill("refrx_noise_edges.sp", header=Path(header).resolve(),
                      netlist=Path(netlist).resolve(),
                      reference=refrx_bench.reference_pwl(vdd, REFRX_CYCLES), source_ohm=SOURCE_OHM,
                      logic_ff=LOGIC_FF, step=f"{EDGE_STEP_S:.3g}", stop=f"{stop:.6g}",
                      nodes=" ".join(node for node, _ in REFRX_EDGES), data="refrx_edges.txt")
    return spice.run(folder, "refrx_edges", text)


def refrx_noise(folder, header, stages, edges_cpu):
    """Edge jitter the receiver adds to a rising reference edge, from its stages' noise and the
    slews of its edges run."""
    vdd = spice.supply(header)
    time_s, values = measure_module.read_wrdata(Path(folder) / "refrx_edges.txt",
                                         ["v(ref_source)"] + [node for node, _ in REFRX_EDGES])
    # the last rising reference edge, once x has settled
    source_edges = measure_module.crossings(time_s, values[0], vdd / 2, True)
    if source_edges.size < REFRX_CYCLES:
        raise BenchError(f"reference source gave {source_edges.size} rising edges")
    slews = [slew_at(time_s, value, threshold, rising, source_edges[-1])
             for value, threshold, (_, rising) in zip(values[1:], stages["thresholds"], REFRX_EDGES)]
    return {"jitter_s": edge_jitter(stages["noise_v"], slews), "slews": slews,
            "noise_v": stages["noise_v"], "cpu_s": stages["cpu_s"] + edges_cpu}


# TDC
# The start edge runs through the coarse buffers up to the tap that meets the stop clock at the
# lock offset, and the stop edge through the four inverters of the arbiters' clock. Buffer b2,
# which drives the next buffer and an arbiter, stands for every start buffer. Each stage is
# taken with its own loads only, and the arbiters and other cells on its node as their input
# devices with drain and source on their bulk, because with a tap or clock at mid level the
# whole line had no operating point, and the whole start chain had none at ss_hot.

TDC_BUFFER_STAGES = (("t1", "m2"), ("m2", "t2"))
TDC_STOP_STAGES = (("stop", "sx1"), ("sx1", "sx2"), ("sx2", "sm"), ("sm", "sclk"))
TDC_EDGES = (("v(xcl.m2)", False), ("v(xcl.t2)", True), ("v(xcl.sx1)", False), ("v(xcl.sx2)", True),
             ("v(xcl.sm)", False), ("v(xcl.sclk)", True))
TDC_START_S = 400e-12
TDC_STOP_RUN_S = 800e-12
OUTPUTS = "c7 c6 c5 c4 c3 c2 c1 c0 res_a res_b"


def tdc_loads():
    return "\n".join(f"C{node} {node} 0 1f" for node in OUTPUTS.split())


def renamed(line, names):
    fields = line.split()
    return " ".join([fields[0]] + [names.get(field, field) for field in fields[1:]])


def gate_loads(netlist, instance, nets):
    """Input devices of a subcircuit instance on the given nets, drain and source on bulk."""
    fields = instance.split()
    ports = subckt_ports(netlist, fields[-1])
    mapping = dict(zip(ports, fields[1:-1]))
    lines = []
    for line in subckt_lines(netlist, fields[-1]):
        device = line.split()
        if device[0][0].upper() != "N":
            continue
        net = mapping.get(device[2])
        if net in nets:
            bulk = {"vdd": "vdd", "vss": "0"}[mapping[device[4]]]
            lines.append(" ".join([f"{device[0]}_{fields[0]}", bulk, net, bulk, bulk] + device[5:]))
    return lines


def local_copy(netlist, subckt, read, ports=None):
    """A block's devices around one node, as top-level lines: the node's drivers, the devices
    it drives, whole buffers that touch it, the input devices of other cells on it and its
    wire caps. ports renames the block's ports to the deck's nets."""
    names = dict(ports or {}, vss="0")
    copy = []
    for line in subckt_lines(netlist, subckt):
        fields = line.split()
        kind = fields[0][0].upper()
        if kind == "N" and read in fields[1:4]:
            copy.append(renamed(line, names))
        elif kind == "C" and read in fields[1:3]:
            copy.append(renamed(line, names))
        elif kind == "X" and read in fields[1:-1]:
            if fields[-1] == "coarse_line_buf":
                copy.append(renamed(line, names))
            else:
                copy += gate_loads(netlist, line, {read})
    if not copy:
        raise BenchError(f"{subckt} has no stage at {read}")
    return "\n".join(tie_open_gates(copy, read))


def tie_open_gates(lines, read):
    """A device driven by the node whose drain or source reaches nothing else in the copy would
    leave that net floating in the sweep, so it stays as a gate load with both on its bulk."""
    rails = {"vdd", "0"}
    nets = [set(line.split()[1:3] if line[0].upper() == "C" else line.split()[1:4]) for line in lines]
    tied = []
    for index, line in enumerate(lines):
        fields = line.split()
        if fields[0][0].upper() != "N" or fields[2] != read or read in (fields[1], fields[3]):
            tied.append(line)
            continue
        others = set().union(*(nets[other] for other in range(len(lines)) if other != index))
        ends = {fields[1], fields[3]} - rails
        if ends and not ends <= others:
            bulk = fields[4]
            tied.append(" ".join([fields[0], bulk, read, bulk, bulk] + fields[5:]))
        else:
            tied.append(line)
    return tied


def tdc_copy(netlist, read):
    return local_copy(netlist, "coarse_line", read)


def tdc_copy_maker(netlist):
    copies = {read: tdc_copy(netlist, read) for _, read in TDC_BUFFER_STAGES + TDC_STOP_STAGES}
    return lambda held, read: copies[read]


def tdc_edges(folder, header, netlist, fit):
    """Transient of the coarse line with the stop at the lock offset, for the slews; its CPU seconds."""
    stop_edge = TDC_START_S + fit["tdc"]["lock_ps"] * 1e-12
    text = spice.fill("tdc_noise_edges.sp", header=Path(header).resolve(), netlist=Path(netlist).resolve(),
                      start=f"{TDC_START_S:.6e}", start_end=f"{TDC_START_S + EDGE_S:.6e}",
                      stop_edge=f"{stop_edge:.6e}", stop_end=f"{stop_edge + EDGE_S:.6e}",
                      source_ohm=SOURCE_OHM, loads=tdc_loads(), step=f"{EDGE_STEP_S:.3g}",
                      stop=f"{TDC_STOP_RUN_S:.6e}", nodes=" ".join(node for node, _ in TDC_EDGES),
                      data="tdc_edges.txt")
    return spice.run(folder, "tdc_edges", text)


def tdc_noise(folder, fit, stages, edges_cpu):
    """Timing noise one conversion adds, referred to the time input, from the stages' noise and
    the slews of the edges run."""
    buffers = int(np.floor(fit["tdc"]["lock_ps"] * 1e-12 / fit["tau_c_s"])) + 1
    time_s, values = measure_module.read_wrdata(Path(folder) / "tdc_edges.txt", [node for node, _ in TDC_EDGES])
    slews = [slew_at(time_s, value, threshold, rising, TDC_START_S - EDGE_S)
             for value, threshold, (_, rising) in zip(values, stages["thresholds"], TDC_EDGES)]
    noise = np.array(stages["noise_v"])
    each = noise / np.array(slews)
    count = len(TDC_BUFFER_STAGES)
    jitter = float(np.sqrt(buffers * np.sum(each[:count] ** 2) + np.sum(each[count:] ** 2)))
    return {"jitter_s": jitter, "buffers": buffers, "slews": slews, "noise_v": noise.tolist(),
            "cpu_s": stages["cpu_s"] + edges_cpu}


# FLICKER IN THE KIT

FLICKER_PARAMETER = re.compile(r"\b(noia|noib|noic|ef|em|kf|af|fnoimod|lintnoi)\s*=", re.IGNORECASE)


def model_cards(header):
    """Model files the corner header includes."""
    paths = []
    for line in Path(header).read_text().splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() in (".include", ".inc", ".lib"):
            path = Path(fields[1].strip("'\""))
            if not path.is_absolute():
                path = Path(header).parent / path
            if not path.is_file():
                raise BenchError(f"{header} includes {path}, which does not exist")
            paths.append(path)
    if not paths:
        raise BenchError(f"{header} includes no model file")
    return paths


def card_has_flicker(header):
    """1 when a model card of the corner sets a flicker noise parameter, else 0. Without one,
    BSIM-CMG falls back to its own default coefficients, which are no calibration of the kit."""
    for path in model_cards(header):
        text = "\n".join(line.split("$")[0] for line in path.read_text(errors="replace").splitlines()
                         if not line.lstrip().startswith("*"))
        if FLICKER_PARAMETER.search(text):
            return 1
    return 0


# FIGURES

def dco_figures(isf, stage):
    """ISF, h2, h3 and L(1 MHz) from the kicks and the stage noise over the cycle."""
    cycle = isf["cycle"]
    gamma = oscillator_noise.isf_from_kicks(isf["shifts_s"], isf["charges"], cycle["period_s"],
                                            cycle["q_max"])
    full = np.isclose(isf["charges"], KICK_CHARGE_C, rtol=1e-6, atol=0)
    phases, samples = isf["phases"][full], gamma[full]
    # each half-charge kick follows a full one at the same phase, where the ISF is nearly flat
    errors = [abs(gamma[index] - gamma[index - 1]) / abs(gamma[index - 1])
              for index in np.nonzero(~full)[0] if index > 0 and full[index - 1]]
    if len(errors) < 2:
        raise BenchError("no half-charge kicks for the linearity check")

    stages = len(RING_NODES)
    bias = cycle["bias_phases"]
    h2 = oscillator_noise.white_h2(phases, samples, cycle["q_max"], bias,
                                   stage["white"]["p"] + stage["white"]["n"], stages)
    h3 = oscillator_noise.flicker_h3(phases, samples, cycle["q_max"], bias,
                                     [stage["flicker"]["p"], stage["flicker"]["n"]], stages)
    return {"dco_frequency_hz": 1 / cycle["period_s"], "dco_h2_rad2hz": h2, "dco_h3_rad2hz2": h3,
            "dco_l_1mhz_dbc": oscillator_noise.phase_noise_dbc(h2, h3, 1e6),
            "isf_rms": oscillator_noise.isf_rms(phases, samples),
            "isf_dc": oscillator_noise.isf_dc(phases, samples),
            "isf_kicks": int(np.count_nonzero(full)), "isf_linearity_error": max(errors),
            "isf_phases": phases, "isf_gamma": samples}


class NoiseRuns:
    """The noise source runs of one corner on shared lanes: the receiver's and the TDC's stages from
    the start, the ISF runs once the DCO table is known and the TDC's edges once its code table is."""

    def __init__(self, folder, header, netlist, lanes):
        self.folder = spice.prepare(Path(folder))
        self.header, self.netlist, self.lanes = header, netlist, lanes
        self.receiver_jobs = submit_path(lanes, self.folder / "refrx", "refrx", header, netlist,
                                         lambda held, read: refrx_copy(netlist, held, read), REFRX_STAGES)
        self.receiver_edges = lanes.submit(PATH_RANK, refrx_edges, spice.prepare(self.folder / "refrx"),
                                           header, netlist)
        self.converter_jobs = submit_path(lanes, self.folder / "tdc", "tdc", header, netlist,
                                          tdc_copy_maker(netlist), TDC_BUFFER_STAGES + TDC_STOP_STAGES)
        self.isf_job = None

    def start_dco(self, fit):
        """ISF runs at the 5.0 GHz code of a DCO table (fit_c, table and band5 of a fit)."""
        self.isf_job = self.lanes.submit(ISF_RANK, self.isf_runs, fit)

    def isf_runs(self, fit):
        """Unkicked run, the stage noise at its bias points on a lane of its own, and the kicked run."""
        unkicked = run_unkicked(spice.prepare(self.folder / "isf"), self.header, self.netlist, fit)
        stage_job = self.lanes.submit(ISF_RANK, run_stage_noise, spice.prepare(self.folder / "stage"),
                                      self.header, self.netlist, unkicked["cycle"])
        return run_kicked(self.folder / "isf", self.header, self.netlist, unkicked), stage_job

    def figures(self, fit):
        """Noise sources of the DCO, TDC and receiver in SI units, once every run is done."""
        if self.isf_job is None:
            self.start_dco(fit)
        converter_edges = self.lanes.submit(PATH_RANK, tdc_edges, spice.prepare(self.folder / "tdc"),
                                            self.header, self.netlist, fit)
        try:
            receiver = refrx_noise(self.folder / "refrx", self.header, path_noise(self.receiver_jobs),
                                   self.receiver_edges.result())
            converter = tdc_noise(self.folder / "tdc", fit, path_noise(self.converter_jobs),
                                  converter_edges.result())
            isf, stage_job = self.isf_job.result()
            stage = stage_job.result()
            figures = dco_figures(isf, stage)
        except (measure_module.MeasureError, oscillator_noise.NoiseError) as error:
            raise BenchError(str(error)) from error
        write_isf(self.folder / "isf.txt", figures, isf)
        figures.pop("isf_phases")
        figures.pop("isf_gamma")
        figures.update({"tdc_noise_rms_s": converter["jitter_s"], "refrx_noise_rms_s": receiver["jitter_s"],
                        "flicker_modelled": card_has_flicker(self.header),
                        "cpu_s": isf["cpu_s"] + stage["cpu_s"] + receiver["cpu_s"] + converter["cpu_s"],
                        "stage_spectra_replaced": len(stage["replaced"])})
        return figures


def measure(folder, header, netlist, fit):
    """Noise sources of the DCO, TDC and receiver at one corner, in SI units, from runs side by
    side on lanes of spice.RUN_WIDTH."""
    lanes = block_fits.Lanes(spice.RUN_WIDTH)
    try:
        return NoiseRuns(folder, header, netlist, lanes).figures(fit)
    finally:
        lanes.close()


def write_isf(path, figures, isf):
    """ISF samples (phase from the kicked node's rising crossing, Gamma, charge), for plots."""
    cycle = isf["cycle"]
    gamma = oscillator_noise.isf_from_kicks(isf["shifts_s"], isf["charges"], cycle["period_s"],
                                            cycle["q_max"])
    lines = [f"# noise_sources.py: ISF at {figures['dco_frequency_hz'] / 1e9:.4f} GHz, "
             f"q_max {cycle['q_max'] * 1e15:.2f} fC, phase gamma charge_fc shift_fs"]
    for index in np.argsort(isf["phases"]):
        lines.append(f"{isf['phases'][index]:.5f} {gamma[index]:.5f} {isf['charges'][index] * 1e15:.3f} "
                     f"{isf['shifts_s'][index] * 1e15:.3f}")
    Path(path).write_text("\n".join(lines) + "\n")


# ENTRY

def fit_from_params(path):
    """The band table of an earlier model run's params.txt, for trying this bench alone."""
    values = parameters.read(path)
    table = block_fits.table_from_parameters(values)
    return {"table": table, "band5": block_fits.band_for(table, TARGET_HZ),
            "fit_c": values["fit_temperature_c"], "tau_c_s": values["tdc_tau_c_ps"] * 1e-12,
            "tdc": {"lock_ps": values["tdc_lock_ps"]}}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "build/noise_sources"))
    parser.add_argument("--params", help="params.txt of an earlier model run, in place of new fits")
    args = parser.parse_args()
    if not args.header or not args.netlist:
        raise SystemExit("noise sources need a corner header and a netlist")
    header, netlist = Path(args.header).resolve(), Path(args.netlist).resolve()
    folder = Path(args.dir).resolve()
    if args.params:
        fit = fit_from_params(args.params)
    else:
        fit = block_fits.fit_blocks(folder / "fits", header, netlist, band_reads=False)
    figures = measure(folder, header, netlist, fit)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.BenchError, measure_module.MeasureError) as error:
        print(f"noise sources failed: {error}", file=sys.stderr)
        sys.exit(1)
