import json
import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import measure, spice  # noqa: E402

# CODES AND PLAN
BAND_BITS = 7
BANDS = 1 << BAND_BITS
TOP_BAND = BANDS - 1
FINE_UNITS = 63
FINE_TOP = 62           # upper fine code of the band table
SERVE_LOW_HZ = 4.0e9
SERVE_HIGH_HZ = 6.0e9
TARGET_HZ = 5.0e9
LOAD_DIV_M = 2          # divider load at M = 10 in the frequency runs
RATIOS = [2 * (8 + div_m) for div_m in range(5)]

# RUN SETTINGS
SETTLE_RISES = 2        # ck rising edges skipped after start-up in the divider runs
READ_START_S = 3e-9     # the ring is read only from here on, once its off taps have settled
FREQ_RISES = 8          # ck periods averaged for the frequency
MAX_STEP_S = 1.5e-12
STEPS_PER_CYCLE = 130
SLOW_STEP_S = 3e-12     # largest step in runs below about 2.6 GHz
FIRST_GUESS_S = 150e-12
BOTTOM_TO_TOP = 4.5     # period ratio of the slowest to the fastest code, for run lengths only
NOMINAL_BAND_LSB = 24   # fine units in one band step, for run lengths and the fit's start
CURVE_DEGREE = 3
# share of the ring's swing that an off tap follows, for its start level (tap_ic)
BAND_TAP_FOLLOW = 0.9
FINE_TAP_FOLLOW = 0.3
EARLY_LAUNCH_S = 10e-12
LATE_LAUNCH_PERIODS = 8
DIVIDER_STEP_S = 3e-12

# SETTLING RUN
SETTLE_STEP_AT_S = 6e-9     # band step to the next band up
SETTLE_STOP_S = 12e-9
SETTLE_WINDOW_RISES = 8     # even, so the divider's alternate long and short periods cancel
SETTLE_REFERENCE_S = 2e-9   # end of each segment that gives its settled frequency
SETTLE_TOLERANCE_LSB = 0.1
SETTLE_EDGE_S = 20e-12
SETTLE_TIMES_S = (1e-9, 2e-9, 3e-9)


class BenchError(spice.BenchError):
    pass


# CONTROLS

def band_ports():
    return " ".join(f"band{bit}" for bit in range(BAND_BITS - 1, -1, -1))


def fine_ports():
    return " ".join(f"fine{unit}" for unit in range(FINE_UNITS - 1, -1, -1))


def control_sources(band, fine_units, div_m=None):
    if not 0 <= band <= TOP_BAND or not 0 <= fine_units <= FINE_UNITS:
        raise ValueError(f"code out of range: band={band} fine={fine_units}")
    lines = []
    for bit in range(BAND_BITS):
        level = "{vdd}" if (band >> bit) & 1 else "0"
        lines.append(f"Vband{bit} band{bit} 0 {level}")
    for unit in range(FINE_UNITS):
        level = "{vdd}" if unit < fine_units else "0"
        lines.append(f"Vfine{unit} fine{unit} 0 {level}")
    if div_m is not None:
        if not 0 <= div_m <= 7:
            raise ValueError(f"div_m out of range: {div_m}")
        for bit in range(3):
            level = "{vdd}" if (div_m >> bit) & 1 else "0"
            lines.append(f"Vdiv_m{bit} div_m{bit} 0 {level}")
    return "\n".join(lines)


def startup_ic(dco="xdco", divider="xdivider", div_m=None, band=None, fine_units=None):
    """Initial conditions that start the ring and put the divider in a legal count state.

    The ring's DC point is its metastable midpoint, so two ring nodes start at opposite rails. The
    divider's dynamic nodes float while their clock is low and start at 0; those nodes also need
    `.options rshunt=1e9`, or the operating point fails at ff_cold. With div_m given, the program
    latch starts holding it, so the first count already has that modulus. With band and fine_units
    given, the off bank taps start near their running level (tap_ic).
    """
    nodes = {f"{dco}.ring_a": "0", f"{dco}.ring_b": "{vdd}"}
    for net in ["half_q", "out0", "out1", "out2", "mod0", "mod1", "mod2"]:
        nodes[f"{divider}.{net}"] = "0"
    if div_m is not None:
        for bit in range(3):
            nodes[f"{divider}.prog{bit}"] = "{vdd}" if (div_m >> bit) & 1 else "0"
    line = ".ic " + " ".join(f"v({node})={value}" for node, value in nodes.items())
    if band is not None and fine_units is not None:
        taps = tap_ic(band, fine_units, dco)
        line += "\n" + taps if taps else ""
    return line


def tap_ic(band, fine_units, dco="xdco"):
    """Start values of the bank taps whose switches are off, where the running ring leaves them.

    An off tap sits near vss, held there by its keeper or tie. The ring starts with ring_a and ring_c
    low and ring_b high, and each tap follows its node's move to mid-supply by a share of the swing,
    so the taps start that share of vdd / 2 below vss on ring_a and ring_c and above it on ring_b.
    """
    nodes = {}
    sign = {"a": "-", "b": "", "c": "-"}
    for bit in range(BAND_BITS):
        if (band >> bit) & 1:
            for node in "abc":
                nodes[f"{dco}.tap_band{bit}_{node}"] = f"{{{sign[node]}{BAND_TAP_FOLLOW}*vdd/2}}"
    for unit in range(fine_units):
        node = "abc"[unit % 3]
        nodes[f"{dco}.tap_fine{unit}"] = f"{{{sign[node]}{FINE_TAP_FOLLOW}*vdd/2}}"
    if not nodes:
        return ""
    return ".ic " + " ".join(f"v({node})={value}" for node, value in nodes.items())


def write_spiceinit(folder):
    return spice.prepare(folder)


# FREQUENCY RUNS

def run_step(period_s):
    return min(SLOW_STEP_S, max(MAX_STEP_S, period_s / STEPS_PER_CYCLE))


def point_job(folder, name, header, netlist, band, fine_units, period_s):
    """Writes one DCO run sized for the expected period; returns the (folder, name) job."""
    stop = READ_START_S + (FREQ_RISES + 2.5) * period_s
    step = run_step(period_s)
    text = spice.fill("dco_freq.sp", header=Path(header).resolve(), netlist=Path(netlist).resolve(),
                      controls=control_sources(band, fine_units, LOAD_DIV_M),
                      band_ports=band_ports(), fine_ports=fine_ports(),
                      startup=startup_ic(band=band, fine_units=fine_units),
                      step=f"{step:.4g}", stop=f"{stop:.4g}", data=f"{name}.txt")
    spice.write_deck(folder, name, text)
    return Path(folder), name


def read_edges(edges, start_s=READ_START_S):
    """The FREQ_RISES + 1 ck edges read for the frequency, the first at or after start_s; None when too few."""
    edges = np.asarray(edges)
    edges = edges[edges >= start_s]
    if edges.size < FREQ_RISES + 1:
        return None
    return edges[:FREQ_RISES + 1]


def clock_frequency(edges, start_s=READ_START_S):
    """Mean frequency over FREQ_RISES periods from start_s on; None when too few edges."""
    used = read_edges(edges, start_s)
    if used is None:
        return None
    return FREQ_RISES / (used[-1] - used[0])


def read_point(folder, name, vdd):
    time_s, (ck, _, clk_out, current) = measure.read_wrdata(
        Path(folder) / f"{name}.txt", ["v(ck)", "v(fb_clk)", "v(clk_out)", "i(vdco)"])
    edges = measure.crossings(time_s, ck, vdd / 2)
    frequency = clock_frequency(edges)
    if frequency is None:
        return {"frequency_hz": None, "edges": edges}
    used = read_edges(edges)
    start, stop = used[0], used[-1]
    window = (time_s >= start) & (time_s <= stop)
    power = -vdd * np.trapezoid(current[window], time_s[window]) / (time_s[window][-1] - time_s[window][0])
    return {"frequency_hz": frequency, "power_w": power, "edges": edges, "time": time_s,
            "clk_out": clk_out, "start_s": start}


def run_points(folder, header, netlist, vdd, points, width=spice.RUN_WIDTH):
    """Frequency of each (band, fine, expected period); a run too short for the count is rerun longer."""
    results = {}
    pending = list(points)
    cpu = 0.0
    for _ in range(3):
        jobs = [point_job(folder, f"b{band}_f{fine}", header, netlist, band, fine, period)
                for band, fine, period in pending]
        cpu += sum(spice.run_all(jobs, width))
        retry = []
        for (band, fine, period), (job_folder, name) in zip(pending, jobs):
            result = read_point(job_folder, name, vdd)
            if result["frequency_hz"] is None:
                edges = result["edges"]
                late = edges[edges >= READ_START_S / 2]
                seen = np.mean(np.diff(late)) if late.size >= 2 else 3 * period
                retry.append((band, fine, 1.3 * max(seen, period)))
            else:
                results[(band, fine)] = result
        if not retry:
            return results, cpu
        pending = retry
    raise BenchError(f"ring gave too few ck edges at {[(band, fine) for band, fine, _ in pending]}")


def dco_frequency(run_dir, header, netlist, band, fine_units):
    """Frequency of one code in Hz, with the outbuf and divider loads, read from READ_START_S on."""
    vdd = spice.supply(header)
    results, _ = run_points(Path(run_dir), header, netlist, vdd,
                            [(band, fine_units, 1.3 * FIRST_GUESS_S)], width=1)
    return results[(band, fine_units)]["frequency_hz"]


# DIVIDER RUNS

def divider_check(run_dir, header, netlist, band, fine_units, div_m):
    """Counts of ck periods in each fb_clk cycle at one code and a fixed div_m."""
    frequency = dco_frequency(run_dir, header, netlist, band, fine_units)
    period = 1 / frequency
    modulus = RATIOS[div_m] if 0 <= div_m < len(RATIOS) else 2 * (8 + div_m)

    # the first fb_clk interval follows start-up, so two full cycles come after it
    stop = (SETTLE_RISES + 3.5 * modulus) * period
    step = min(run_step(period), period / 50)
    text = spice.fill("dco_freq.sp", header=Path(header).resolve(), netlist=Path(netlist).resolve(),
                      controls=control_sources(band, fine_units, div_m), band_ports=band_ports(),
                      fine_ports=fine_ports(),
                      startup=startup_ic(div_m=div_m, band=band, fine_units=fine_units),
                      step=f"{step:.4g}", stop=f"{stop:.4g}", data="dco_div.txt")
    spice.run(run_dir, "dco_div", text)
    vdd = spice.supply(header)
    time_s, (ck, fb) = measure.read_wrdata(Path(run_dir) / "dco_div.txt", ["v(ck)", "v(fb_clk)"])
    ck_edges = measure.crossings(time_s, ck, vdd / 2)
    fb_edges = measure.crossings(time_s, fb, vdd / 2)
    if fb_edges.size < 3:
        raise BenchError(f"divider gave {fb_edges.size} fb_clk edges at band {band} div_m {div_m}")
    counts = [int(count) for count in measure.counts_between(ck_edges, fb_edges[1:])]
    return {"delay_s": float(np.mean(fb_delays(ck_edges, fb_edges[1:]))), "count": counts[-1],
            "counts": counts, "frequency_hz": frequency}


def fb_delays(ck_edges, fb_edges):
    """Time from the last ck rising edge to each fb_clk rising edge."""
    delays = []
    for edge in fb_edges:
        before = ck_edges[ck_edges < edge]
        if before.size:
            delays.append(edge - before[-1])
    if not delays:
        raise BenchError("no ck edge before any fb_clk edge")
    return np.array(delays)


def ratio_schedule(values, late_steps):
    """Outputs of the two launching machines, whose exclusive-or gives the div_m sequence.

    values[k] is div_m after the k-th fb_clk rising edge of the run, values[0] before the first.
    Step k comes from the late machine when k is in late_steps, else from the early machine.
    """
    early, late = [values[0]], [0]
    for edge in range(1, len(values)):
        change = values[edge] ^ values[edge - 1]
        if edge in late_steps:
            early.append(early[-1])
            late.append(late[-1] ^ change)
        else:
            early.append(early[-1] ^ change)
            late.append(late[-1])
    return early, late


def state_file(outputs):
    """d_state table that steps through outputs on each clock and then stays in the last state."""
    lines = []
    last = len(outputs) - 1
    for state, value in enumerate(outputs):
        bits = " ".join(f"{(value >> bit) & 1}s" for bit in (2, 1, 0))
        following = min(state + 1, last)
        lines.append(f"{state} {bits} 0 -> {following}")
        lines.append(f"{state} {bits} 1 -> {following}")
    return "\n".join(lines) + "\n"


def expected_counts(values):
    """Ratio expected in each fb_clk cycle, cycle k running from edge k to edge k + 1 (first edge 0).

    A value launched on edge k - 1 is latched during that cycle and counts from edge k, so cycle k
    counts values[k]. Cycle 0 follows start-up and has no expectation.
    """
    return [None] + [2 * (8 + value) for value in values[1:]]


def count_errors(counts, expected):
    """Cycles whose count differs from the expected one; cycles expecting None are skipped."""
    counts = list(counts)
    expected = list(expected)
    if not counts or len(counts) != len(expected):
        raise BenchError(f"{len(counts)} counted cycles against {len(expected)} expected")
    if all(value is None for value in expected):
        raise BenchError("no cycle has an expected count")
    return [cycle for cycle, (count, value) in enumerate(zip(counts, expected))
            if value is not None and count != value]


# div_m after each fb_clk edge: every one-step change up and down
STEP_SEQUENCE = [0, 0, 1, 2, 3, 4, 3, 2, 1, 0]
LATE_STEPS = {2, 5, 7, 9}


def divider_steps(folder, header, netlist, vdd, top_period_s):
    """Every one-step ratio change up and down in one transient with the DCO at its highest code."""
    folder = spice.prepare(folder)
    values = STEP_SEQUENCE
    early, late = ratio_schedule(values, LATE_STEPS)
    (folder / "early_steps.txt").write_text(state_file(early))
    (folder / "late_steps.txt").write_text(state_file(late))
    stop = (2 * 16 + sum(expected_counts(values)[1:]) + 4) * top_period_s
    late_s = LATE_LAUNCH_PERIODS * top_period_s
    text = spice.fill("divider_step.sp", header=Path(header).resolve(),
                      netlist=Path(netlist).resolve(),
                      controls=control_sources(TOP_BAND, FINE_UNITS), band_ports=band_ports(),
                      fine_ports=fine_ports(), early_s=f"{EARLY_LAUNCH_S:.4g}",
                      late_s=f"{late_s:.4g}",
                      startup=startup_ic(div_m=values[0], band=TOP_BAND, fine_units=FINE_UNITS),
                      step=f"{DIVIDER_STEP_S:.4g}", stop=f"{stop:.4g}", data="divider_step.txt")
    cpu = spice.run(folder, "divider_step", text)
    return judge_divider_steps(folder / "divider_step.txt", vdd, values, late_s) | {"cpu_s": cpu}


def judge_divider_steps(path, vdd, values, late_s):
    time_s, (ck, fb, div_m2, mod2) = measure.read_wrdata(
        path, ["v(ck)", "v(fb_clk)", "v(div_m2)", "v(xdivider.mod2)"])
    ck_edges = measure.crossings(time_s, ck, vdd / 2)
    fb_edges = measure.crossings(time_s, fb, vdd / 2)
    fb_falls = measure.crossings(time_s, fb, vdd / 2, rising=False)
    cycles = len(values)
    if fb_edges.size < cycles + 1:
        raise BenchError(f"divider gave {fb_edges.size} fb_clk edges, {cycles + 1} needed")
    edges = fb_edges[:cycles + 1]
    counts = measure.counts_between(ck_edges, edges)
    expected = expected_counts(values)
    wrong = count_errors(counts, expected)

    # ratios miscounted in cycles that hold them
    ratios_wrong = sorted({expected[cycle] for cycle in wrong})

    # the latch closes on mod2 rising; the launch must land before that
    closes = measure.crossings(time_s, mod2, vdd / 2)
    period = np.median(np.diff(ck_edges[SETTLE_RISES:]))
    close_after = []
    for cycle in range(1, cycles):
        inside = closes[(closes > edges[cycle]) & (closes < edges[cycle + 1])]
        if inside.size:
            close_after.append((inside[0] - edges[cycle]) / period)

    high = []
    for rise in edges[1:-1]:
        fall = fb_falls[fb_falls > rise]
        if fall.size:
            high.append(fall[0] - rise)
    return {"counts": [int(count) for count in counts], "expected": expected,
            "step_errors": len(wrong), "ratio_errors": len(ratios_wrong),
            "delay_s": float(np.mean(fb_delays(ck_edges, edges[1:]))),
            "fb_high_s": float(np.mean(high)), "fb_period_s": float(np.mean(np.diff(edges[1:]))),
            "latch_close_periods": float(min(close_after)), "late_launch_periods": late_s / period,
            "top_hz": 1 / period}


# SETTLING

def step_sources(band, next_band, fine_units, step_s):
    """Controls at one code that step the band to next_band at step_s with real edges."""
    lines = []
    for line in control_sources(band, fine_units, LOAD_DIV_M).splitlines():
        name = line.split()[0]
        if name.startswith("Vband"):
            bit = int(name[len("Vband"):])
            before = "vdd" if (band >> bit) & 1 else "0"
            after = "vdd" if (next_band >> bit) & 1 else "0"
            if before != after:
                line = (f"Vband{bit} band{bit} 0 PWL(0 {{{before}}} {step_s:.4g} {{{before}}} "
                        f"{step_s + SETTLE_EDGE_S:.4g} {{{after}}})")
        lines.append(line)
    return "\n".join(lines)


def settle_run(folder, header, netlist, vdd, band, fine_units, period_s):
    """ck edges of one run from start at (band, fine_units), stepped to band + 1 at SETTLE_STEP_AT_S."""
    if not 0 <= band < TOP_BAND:
        raise BenchError(f"no band above {band} to step to")
    step = run_step(period_s)
    text = spice.fill("dco_freq.sp", header=Path(header).resolve(), netlist=Path(netlist).resolve(),
                      controls=step_sources(band, band + 1, fine_units, SETTLE_STEP_AT_S),
                      band_ports=band_ports(), fine_ports=fine_ports(),
                      startup=startup_ic(band=band, fine_units=fine_units),
                      step=f"{step:.4g}", stop=f"{SETTLE_STOP_S:.4g}", data="settle.txt")
    cpu = spice.run(folder, "settle", text)
    time_s, (ck,) = measure.read_wrdata(Path(folder) / "settle.txt", ["v(ck)"])
    return measure.crossings(time_s, ck, vdd / 2), cpu


def window_frequencies(edges, rises=SETTLE_WINDOW_RISES):
    """Frequency over each run of `rises` periods, one window a period, and the window's end."""
    edges = np.asarray(edges, dtype=float)
    if rises < 2 or rises % 2 or edges.size < rises + 1 or np.any(np.diff(edges) <= 0):
        raise BenchError(f"settling needs rising edge times in order and an even window, got {edges.size}")
    return rises / (edges[rises:] - edges[:-rises]), edges[rises:]


def segment_settling(edges, begin_s, end_s, lsb_hz, times_s=SETTLE_TIMES_S):
    """Frequency error in LSB against the segment's settled end, and the time to settle within tolerance.

    Windows lie wholly inside begin_s..end_s. The settled frequency is the mean over an even
    number of periods in the last SETTLE_REFERENCE_S. Times count from begin_s. The settling time
    is the middle of the last window off by more than SETTLE_TOLERANCE_LSB (0 when none is), and
    settled_from_s is the start of the window after it, from which every window is within tolerance.
    The error at a time is that of the window centred nearest it.
    """
    if not np.isfinite(lsb_hz) or lsb_hz <= 0:
        raise BenchError(f"settling needs a positive LSB, got {lsb_hz}")
    edges = np.asarray(edges, dtype=float)
    edges = edges[(edges >= begin_s) & (edges <= end_s)]
    frequency, ends = window_frequencies(edges)
    starts = edges[:-SETTLE_WINDOW_RISES]
    last = edges[edges >= end_s - SETTLE_REFERENCE_S]
    periods = 2 * ((last.size - 1) // 2)
    if periods < 2 or last.size == edges.size:
        raise BenchError("segment too short for a settled reference")
    reference_hz = periods / (last[periods] - last[0])
    error = (frequency - reference_hz) / lsb_hz
    off = np.nonzero(np.abs(error) > SETTLE_TOLERANCE_LSB)[0]
    settle_s = float((starts[off[-1]] + ends[off[-1]]) / 2 - begin_s) if off.size else 0.0
    settled_from_s = float(starts[off[-1] + 1] - begin_s) if off.size else 0.0
    if off.size and ends[off[-1]] > end_s - SETTLE_REFERENCE_S:
        raise BenchError("frequency is not settled before the reference window")
    at = {}
    middles = (starts + ends) / 2 - begin_s
    for moment in times_s:
        nearest = int(np.argmin(np.abs(middles - moment)))
        if abs(middles[nearest] - moment) > 1 / frequency[nearest]:
            raise BenchError(f"no window is centred {moment * 1e9:g} ns into the segment")
        at[moment] = float(error[nearest])
    return {"settle_s": settle_s, "settled_from_s": settled_from_s, "error_lsb": at,
            "reference_hz": float(reference_hz)}


# BAND MODEL

def code_load(bands, fines, weights):
    """Switched-in load in fine units: a clear band bit adds its weight, an off fine unit adds one."""
    bands = np.asarray(bands, dtype=int)
    fines = np.asarray(fines, dtype=float)
    load = FINE_UNITS - fines
    for bit, weight in enumerate(weights):
        load = load + weight * (1 - ((bands >> bit) & 1))
    return load


def model_period(bands, fines, params):
    weights, poly = params[:BAND_BITS], params[BAND_BITS:]
    load = code_load(bands, fines, weights)
    return sum(coefficient * load ** power for power, coefficient in enumerate(poly))


def fit_bands(bands, fines, periods, guess_lsb=NOMINAL_BAND_LSB, iterations=200):
    """Band weights (fine units) and a cubic period-against-load curve, by Gauss-Newton.

    The period is in any unit; the weights come back in fine units, bit 0 first. A quadratic
    curve left 6 LSB of error over the 4:1 period range of the bank, a cubic under 2.
    """
    bands = np.asarray(bands, dtype=int)
    fines = np.asarray(fines, dtype=float)
    periods = np.asarray(periods, dtype=float)
    unknowns = BAND_BITS + CURVE_DEGREE + 1
    if periods.size < unknowns or not (bands.size == fines.size == periods.size):
        raise BenchError(f"band fit needs {unknowns} or more points of equal length")
    if not np.all(np.isfinite(periods)) or np.any(periods <= 0):
        raise BenchError("band fit given a period that is not a positive number")
    scale = np.median(periods)
    target = periods / scale
    weights = guess_lsb * 2.0 ** np.arange(BAND_BITS)
    load = code_load(bands, fines, weights)
    params = np.concatenate([weights, np.polyfit(load, target, CURVE_DEGREE)[::-1]])
    powers = np.arange(CURVE_DEGREE + 1)

    # Levenberg-Marquardt steps on the summed squared error
    damping = 1e-3
    cost = np.sum((model_period(bands, fines, params) - target) ** 2)
    for _ in range(iterations):
        residual = model_period(bands, fines, params) - target
        load = code_load(bands, fines, params[:BAND_BITS])
        poly = params[BAND_BITS:]
        slope = sum(power * poly[power] * load ** (power - 1) for power in powers[1:])
        jacobian = np.empty((periods.size, unknowns))
        for bit in range(BAND_BITS):
            jacobian[:, bit] = slope * (1 - ((bands >> bit) & 1))
        for power in powers:
            jacobian[:, BAND_BITS + power] = load ** power
        column = np.sqrt(np.sum(jacobian ** 2, axis=0)) + 1e-30
        normal = (jacobian / column).T @ (jacobian / column)
        gradient = (jacobian / column).T @ residual
        while True:
            delta = -np.linalg.solve(normal + damping * np.eye(unknowns), gradient) / column
            trial = params + delta
            trial_cost = np.sum((model_period(bands, fines, trial) - target) ** 2)
            if trial_cost <= cost or damping > 1e12:
                break
            damping *= 10
        if trial_cost > cost:
            break
        params, cost, damping = trial, trial_cost, max(damping / 10, 1e-12)
        if np.max(np.abs(delta[:BAND_BITS])) < 1e-10 * np.max(np.abs(params[:BAND_BITS])):
            break
    params[BAND_BITS:] *= scale
    residual = model_period(bands, fines, params) - periods
    if np.any(params[:BAND_BITS] <= 0) or not np.all(np.isfinite(params)):
        raise BenchError(f"band fit gave weights that are not positive: {params[:BAND_BITS]}")
    return {"weights": params[:BAND_BITS], "poly": params[BAND_BITS:], "params": params,
            "residual": residual}


def model_frequency(params, band, fine):
    return 1 / model_period(band, fine, params)


def model_lsb(params, band, fine):
    """Frequency step of one fine unit at this code, from the fitted curve."""
    load = code_load(band, fine, params[:BAND_BITS])
    poly = params[BAND_BITS:]
    period = sum(coefficient * load ** power for power, coefficient in enumerate(poly))
    slope = sum(power * poly[power] * load ** (power - 1) for power in range(1, len(poly)))
    return slope / period ** 2


def overlap_lsb(low_band_top_hz, high_band_bottom_hz, lsb_hz):
    """Overlap of two adjacent bands in fine LSB: top of the lower band less bottom of the upper."""
    values = np.asarray([low_band_top_hz, high_band_bottom_hz, lsb_hz], dtype=float)
    if not np.all(np.isfinite(values)) or lsb_hz <= 0:
        raise BenchError(f"overlap needs finite frequencies and a positive LSB: {values}")
    return (low_band_top_hz - high_band_bottom_hz) / lsb_hz


def serving_bands(params):
    """Bands whose fine range reaches into SERVE_LOW_HZ..SERVE_HIGH_HZ."""
    bands = np.arange(BANDS)
    low = model_frequency(params, bands, np.zeros(BANDS))
    high = model_frequency(params, bands, np.full(BANDS, FINE_TOP))
    return bands[(high >= SERVE_LOW_HZ) & (low <= SERVE_HIGH_HZ)]


def target_band(params):
    """Band whose mid fine code is nearest TARGET_HZ."""
    bands = np.arange(BANDS)
    middle = model_frequency(params, bands, np.full(BANDS, FINE_TOP / 2))
    return int(bands[np.argmin(np.abs(middle - TARGET_HZ))])


def carries_to_measure(params):
    """For each bit from 1 up, the carry into it inside the serving bands nearest the target band."""
    serving = set(int(band) for band in serving_bands(params))
    centre = target_band(params)
    chosen = []
    for bit in range(1, BAND_BITS):
        candidates = [upper - 1 for upper in range(1 << bit, BANDS, 1 << (bit + 1))
                      if upper - 1 in serving and upper in serving]
        if candidates:
            chosen.append(min(candidates, key=lambda lower: abs(lower - centre)))
    return chosen


def band_checks(params, lower_bands):
    """Model overlap and band step in LSB at each carry lower -> lower + 1."""
    lower = np.asarray(lower_bands, dtype=int)
    top = model_frequency(params, lower, np.full(lower.size, FINE_TOP))
    bottom_next = model_frequency(params, lower + 1, np.zeros(lower.size))
    bottom = model_frequency(params, lower, np.zeros(lower.size))
    lsb = model_lsb(params, lower, np.full(lower.size, FINE_TOP / 2))
    return (top - bottom_next) / lsb, (bottom_next - bottom) / lsb


# PLOT DATA

def tuning_data(params, measured, corner):
    bands = np.arange(BANDS)
    return {
        "corner": corner,
        "bands": bands.tolist(),
        "fine0_ghz": (model_frequency(params, bands, np.zeros(BANDS)) / 1e9).tolist(),
        "fine62_ghz": (model_frequency(params, bands, np.full(BANDS, FINE_TOP)) / 1e9).tolist(),
        "measured": [[band, fine, frequency / 1e9] for (band, fine), frequency in sorted(measured.items())],
    }


# OUTBUF

def outbuf_figures(result, vdd):
    """Duty and 10-90% edges of clk_out over the measured periods."""
    time_s, clock, start = result["time"], result["clk_out"], result["start_s"]
    rises = measure.crossings(time_s, clock, vdd / 2)
    falls = measure.crossings(time_s, clock, vdd / 2, rising=False)
    low_up = measure.crossings(time_s, clock, 0.1 * vdd)
    high_up = measure.crossings(time_s, clock, 0.9 * vdd)
    high_down = measure.crossings(time_s, clock, 0.9 * vdd, rising=False)
    low_down = measure.crossings(time_s, clock, 0.1 * vdd, rising=False)
    rises = rises[rises > start]
    if rises.size < 4:
        raise BenchError("outbuf gave too few clk_out edges")
    duties, rise_times, fall_times = [], [], []
    for first, second in zip(rises[:-1], rises[1:]):
        fall = falls[(falls > first) & (falls < second)]
        if fall.size != 1:
            raise BenchError("clk_out does not fall once in each period")
        duties.append((fall[0] - first) / (second - first))
        rise_times.append(high_up[high_up > first][0] - low_up[low_up < first][-1])
        fall_times.append(low_down[low_down > fall[0]][0] - high_down[high_down < fall[0]][-1])
    return {"duty": float(np.mean(duties)), "rise_s": float(np.max(rise_times)),
            "fall_s": float(np.max(fall_times))}


# BENCH

def report(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}" if isinstance(value, float) else f"{name} = {value}")


def main():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SystemExit("dco bench needs SIGNOFF_HEADER and SIGNOFF_NETLIST")
    base = Path(os.environ.get("SIGNOFF_DIR", "build/dco")).resolve()
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    vdd = spice.supply(header)
    folder = base / "points"
    wall = time.time()
    cpu = 0.0

    # fine ends of the fast and then the slow end; they size every other run
    results, used = run_points(folder, header, netlist, vdd,
                               [(TOP_BAND, FINE_UNITS, FIRST_GUESS_S), (TOP_BAND, 0, FIRST_GUESS_S)])
    cpu += used
    top = 1 / results[(TOP_BAND, FINE_UNITS)]["frequency_hz"]
    found, used = run_points(folder, header, netlist, vdd,
                             [(0, 0, BOTTOM_TO_TOP * top), (0, FINE_TOP, BOTTOM_TO_TOP * top)])
    results |= found
    cpu += used
    bottom = 1 / results[(0, 0)]["frequency_hz"]
    total = NOMINAL_BAND_LSB * (BANDS - 1) + FINE_UNITS

    def guess(band, fine):
        load = code_load(band, fine, NOMINAL_BAND_LSB * 2.0 ** np.arange(BAND_BITS))
        return 1.15 * (top + (bottom - top) * load / total)

    # each band bit alone, on the side of the range nearer the target
    lower_half = 1 / TARGET_HZ > (top + bottom) / 2
    bits = [(1 << bit, 0) if lower_half else (TOP_BAND - (1 << bit), FINE_TOP) for bit in range(BAND_BITS)]
    found, used = run_points(folder, header, netlist, vdd, [(band, fine, guess(band, fine)) for band, fine in bits])
    results |= found
    cpu += used
    keys = list(results)
    first = fit_bands([key[0] for key in keys], [key[1] for key in keys],
                      [1 / results[key]["frequency_hz"] for key in keys])
    params = first["params"]

    # carries inside the serving bands and the pair around the target
    carries = carries_to_measure(params)
    if not carries:
        raise BenchError("no band carry lies inside the serving bands")
    centre = target_band(params)
    batch = [(lower, FINE_TOP) for lower in carries] + [(lower + 1, 0) for lower in carries]
    batch += [(centre, 0), (centre, FINE_TOP)]
    batch = [key for key in dict.fromkeys(batch) if key not in results]
    found, used = run_points(folder, header, netlist, vdd,
                             [(band, fine, 1 / model_frequency(params, band, fine)) for band, fine in batch])
    results |= found
    cpu += used

    # fit of every point, checked against the measured carries
    keys = list(results)
    final = fit_bands([key[0] for key in keys], [key[1] for key in keys],
                      [1 / results[key]["frequency_hz"] for key in keys])
    params = final["params"]
    serving = serving_bands(params)
    if serving.size < 2:
        raise BenchError(f"fewer than two bands reach {SERVE_LOW_HZ / 1e9}-{SERVE_HIGH_HZ / 1e9} GHz")

    measured_overlap = [overlap_lsb(results[(lower, FINE_TOP)]["frequency_hz"],
                                    results[(lower + 1, 0)]["frequency_hz"],
                                    model_lsb(params, lower, FINE_TOP / 2)) for lower in carries]
    lower_bands = serving[serving < TOP_BAND]
    model_overlap, model_step = band_checks(params, lower_bands)
    single = lower_bands % 2 == 0
    overlap_all = list(measured_overlap) + list(model_overlap)
    steps_all = [FINE_TOP - overlap for overlap in measured_overlap] + list(model_step)

    # 5 GHz pair: LSB, power and the output buffer
    low, high = results[(centre, 0)], results[(centre, FINE_TOP)]
    middle = (low["frequency_hz"] + high["frequency_hz"]) / 2
    lsb_5g = (high["frequency_hz"] - low["frequency_hz"]) / FINE_TOP * (TARGET_HZ / middle) ** 2
    share = (TARGET_HZ - low["frequency_hz"]) / (high["frequency_hz"] - low["frequency_hz"])
    power_5g = low["power_w"] + share * (high["power_w"] - low["power_w"])
    buffer = outbuf_figures(low if abs(low["frequency_hz"] - TARGET_HZ) < abs(high["frequency_hz"] - TARGET_HZ)
                            else high, vdd)

    # settling from start and after a band step, at the 5 GHz band
    lsb_centre = (high["frequency_hz"] - low["frequency_hz"]) / FINE_TOP
    settle_fine = FINE_TOP // 2
    settle_edges, used = settle_run(base / "settle", header, netlist, vdd, centre, settle_fine,
                                    1 / model_frequency(params, centre, settle_fine))
    cpu += used
    from_start = segment_settling(settle_edges, 0.0, SETTLE_STEP_AT_S, lsb_centre)
    after_step = segment_settling(settle_edges, SETTLE_STEP_AT_S, SETTLE_STOP_S, lsb_centre)
    if from_start["settled_from_s"] > READ_START_S:
        raise BenchError(f"ring is within {SETTLE_TOLERANCE_LSB} LSB only from "
                         f"{from_start['settled_from_s'] * 1e9:.2f} ns, after it is read ({READ_START_S * 1e9:g} ns)")

    # divider at the highest code
    steps = divider_steps(base / "divider", header, netlist, vdd, top)
    cpu += steps["cpu_s"]

    fmin = min(result["frequency_hz"] for result in results.values())
    fmax = max(result["frequency_hz"] for result in results.values())
    report("fmin_ghz", fmin / 1e9)
    report("fmax_ghz", fmax / 1e9)
    report("overlap_min_lsb", float(min(overlap_all)))
    report("overlap_measured_min_lsb", float(min(measured_overlap)))
    report("overlap_model_single_min_lsb", float(np.min(model_overlap[single])))
    report("carries_measured", len(carries))
    report("band_step_lsb_max", float(max(steps_all)))
    residual_lsb = {key: abs(model_frequency(params, *key) - result["frequency_hz"]) / model_lsb(params, *key)
                    for key, result in results.items()}
    carry_keys = [(lower, FINE_TOP) for lower in carries] + [(lower + 1, 0) for lower in carries]
    report("fit_carry_error_lsb_max", float(max(residual_lsb[key] for key in carry_keys)))
    report("fit_residual_lsb_max", float(max(residual_lsb.values())))
    report("serving_band_low", int(serving[0]))
    report("serving_band_high", int(serving[-1]))
    report("band_5g", centre)
    report("k_band_mhz", float(lsb_5g * np.sum(final["weights"]) / TOP_BAND / 1e6))
    report("lsb_mhz_5g", lsb_5g / 1e6)
    report("power_dco_mw", power_5g * 1e3)
    report("outbuf_duty_pct", buffer["duty"] * 100)
    report("outbuf_edge_ps", max(buffer["rise_s"], buffer["fall_s"]) * 1e12)
    report("divider_errors", steps["ratio_errors"])
    report("divider_step_errors", steps["step_errors"])
    report("divider_delay_ps", steps["delay_s"] * 1e12)
    report("fb_high_ps", steps["fb_high_s"] * 1e12)
    report("divider_latch_close_periods", steps["latch_close_periods"])
    report("divider_late_launch_periods", steps["late_launch_periods"])
    for bit, weight in enumerate(final["weights"]):
        report(f"band_weight{bit}_lsb", float(weight))
    report("dco_settle_start_ns", from_start["settle_s"] * 1e9)
    report("dco_settle_step_ns", after_step["settle_s"] * 1e9)
    for moment in SETTLE_TIMES_S:
        label = f"{moment * 1e9:g}ns"
        report(f"dco_settle_start_{label}_lsb", from_start["error_lsb"][moment])
        report(f"dco_settle_step_{label}_lsb", after_step["error_lsb"][moment])
    report("dco_settle_read_ns", READ_START_S * 1e9)
    report("dco_runs", len(results))
    report("cpu_s", cpu, 5)
    report("wall_s", time.time() - wall, 5)

    data = tuning_data(params, {key: value["frequency_hz"] for key, value in results.items()}, corner)
    data |= {"counts": steps["counts"], "expected": steps["expected"]}
    (base / "dco_tuning.json").write_text(json.dumps(data, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
