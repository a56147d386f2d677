#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import measure, spice, ta_bench  # noqa: E402
from model import loop_response  # noqa: E402

# CLOCKS
REFERENCE_S = 4e-9
REF_START_S = 0.3e-9
FB_HIGH_S = 300e-12
EDGE_S = 20e-12
SAMPLE_AFTER_S = 1.4e-9     # the logic takes the TDC outputs here
WINDOW_S = 2.3e-9           # a conversion's bits may move until this long after ref
WARM_UP = 1                 # conversions before the first one that counts

# RUN SETTINGS
STEP_S = 20e-12             # largest step, converged against half the step and chgtol 1e-19 (make convergence)
CHGTOL = 1e-18
SWEEP_LOW_BIN = 3           # sweep from boundary 3 to boundary 5, around thermometer 4
SWEEP_HIGH_BIN = 5
SWEEP_MARGIN = 0.0625       # of tau_c beyond each end boundary, one point
SWEEP_STEP = 1 / 16         # of tau_c, half a fine step
SWEEP_RUNS = 1              # one warm-up conversion for the whole sweep
ARBITER_GAPS_PS = (0.1, 0.3, 1.0, 3.0, 10.0)

# LOOP UNDER MISMATCH
LOOP_DELAY = 2              # reference cycles from the TDC word to the DCO, the RTL's registered word
ALPHA = 1 / 8
BETA = 1 / 256
BIN_CODES = 8               # the decode weighs a coarse step as 8 fine codes
LOCK_TAPS = (5, 6)          # fine taps that bound D = 0, one step up for the residue's lag
END_EXTENSION = 0.1         # of tau_c, how far an end segment of a gap curve may be extended

COARSE_BITS = [f"c{bit}" for bit in range(7, -1, -1)]
FINE_BITS = [f"f{bit}" for bit in range(9, -1, -1)]
EDGES = ("fb_clk", "res_a", "res_b", "amp_a", "amp_b")
FINE_ZERO = 5               # fine count that the decode reads as no fine steps
CODE_OFFSET = 37            # code less D, so that the empty lines read 0
FULL_CODE = 74              # both lines full


class BenchError(spice.BenchError):
    pass


# CODE MEASURES

def _transfer(delays, codes):
    """Delays and codes as arrays, checked; delays must rise strictly."""
    try:
        delays = np.asarray(delays, dtype=float)
        codes = np.asarray(codes, dtype=float)
    except (TypeError, ValueError) as error:
        raise BenchError(f"transfer is not numeric: {error}") from error
    if delays.ndim != 1 or delays.shape != codes.shape or delays.size < 2:
        raise BenchError("transfer needs two or more delays with one code each")
    if not (np.all(np.isfinite(delays)) and np.all(np.isfinite(codes))):
        raise BenchError("transfer holds a value that is not finite")
    if np.any(codes != np.round(codes)):
        raise BenchError("a code is not an integer")
    if np.any(np.diff(delays) <= 0):
        raise BenchError("delays do not rise strictly")
    return delays, codes.astype(int)


def monotonic(delays, codes):
    """1 when the code never falls as the delay grows, else 0."""
    _, codes = _transfer(delays, codes)
    return int(np.all(np.diff(codes) >= 0))


def missing_codes(codes, saturated=(0, FULL_CODE)):
    """Codes never seen between the lowest and highest unsaturated codes seen."""
    _, codes = _transfer(np.arange(len(codes)), codes)
    inside = sorted(set(codes.tolist()) - set(saturated))
    if not inside:
        raise BenchError("every code is saturated")
    return sorted(set(range(inside[0], inside[-1] + 1)) - set(inside))


def code_edges(delays, codes, saturated=(0, FULL_CODE)):
    """Delay at which the code first reaches c, for every c above the first code and up to the last.

    Saturated samples are dropped. An edge lies halfway between the two samples around it.
    """
    delays, codes = _transfer(delays, codes)
    keep = ~np.isin(codes, saturated)
    delays, codes = delays[keep], codes[keep]
    if delays.size < 2:
        raise BenchError("fewer than two unsaturated samples")
    edges = {}
    for code in range(codes[0] + 1, codes.max() + 1):
        index = int(np.argmax(codes >= code))
        edges[code] = 0.5 * (delays[index - 1] + delays[index])
    return edges


def code_widths(delays, codes, saturated=(0, FULL_CODE)):
    """Mean code width and each inner code's width against it.

    Codes whose two edges both fall inside the sweep count; a code that never appears has width 0.
    """
    edges = code_edges(delays, codes, saturated)
    inner = sorted(edges)[:-1]
    if len(inner) < 2:
        raise BenchError("fewer than two codes with both edges in the sweep")
    widths = {code: edges[code + 1] - edges[code] for code in inner}
    mean = (edges[inner[-1] + 1] - edges[inner[0]]) / len(inner)
    if mean <= 0:
        raise BenchError("code edges do not rise")
    return mean, widths


# RUN HELPERS

def _pwl(points):
    return " ".join(f"{time:.6e} {{vdd*{level:g}}}" for time, level in points)


def _first_after(edges, start, stop=np.inf):
    inside = edges[(edges >= start) & (edges < stop)]
    return float(inside[0]) if inside.size else None


def _edges(folder, header, netlist, cycles):
    """ref_clk rise of every cycle and the fb source-to-pin delay, on transistors."""
    fb_start = REF_START_S + 1e-9
    text = spice.fill("tdc_edges.sp", header=header, netlist=netlist, ref_start=f"{REF_START_S:.6e}",
                      fb_start=f"{fb_start:.6e}", stop=f"{REF_START_S + cycles * REFERENCE_S + 0.2e-9:.6e}",
                      data="tdc_edges.dat")
    cpu = spice.run(folder, "tdc_edges", text)
    time, (ref_clk, fb_source, fb_clk) = measure.read_wrdata(
        Path(folder) / "tdc_edges.dat", ["v(ref_clk)", "v(fb_source)", "v(fb_clk)"])
    half = spice.supply(header) / 2
    ref_rise = measure.crossings(time, ref_clk, half)
    ref_rise = ref_rise[ref_rise > REF_START_S]
    source = measure.crossings(time, fb_source, half)
    pin = measure.crossings(time, fb_clk, half)
    if ref_rise.size < cycles or source.size == 0 or pin[pin > source[0]].size == 0:
        raise BenchError(f"edge calibration in {folder} is incomplete")
    return ref_rise[:cycles], float(pin[pin > source[0]][0] - source[0]), cpu


# CONVERSIONS

def write_transient(folder, name, header, netlist, offsets_s, ta_en=1, tmax=STEP_S, chgtol=CHGTOL,
                    warm_up=WARM_UP):
    """Deck for consecutive conversions, warm-up ones first; returns the plan for read_transient."""
    offsets = [offsets_s[0]] * warm_up + list(offsets_s)
    ref_rise, fb_delay, cpu = _edges(folder, header, netlist, len(offsets))
    points = [(0.0, 0.0)]
    for index, offset in enumerate(offsets):
        rise = ref_rise[index] + offset - fb_delay - EDGE_S / 2
        fall = rise + EDGE_S + FB_HIGH_S
        if rise <= points[-1][0] or offset > REFERENCE_S / 2:
            raise BenchError(f"feedback edges overlap at conversion {index}")
        points += [(rise, 0.0), (rise + EDGE_S, 1.0), (fall, 1.0), (fall + EDGE_S, 0.0)]
    stop = ref_rise[-1] + WINDOW_S + 0.1e-9
    text = spice.fill("tdc_convert.sp", header=header, netlist=netlist, ref_start=f"{REF_START_S:.6e}",
                      fb_pwl=_pwl(points), stop=f"{stop:.6e}", step=f"{tmax:.3e}", chgtol=f"{chgtol:.1e}",
                      ta_en=int(ta_en), data=f"{name}.dat")
    spice.write_deck(folder, name, text)
    return {"offsets": offsets, "ref_rise": ref_rise, "warm_up": warm_up, "cpu": cpu}


def read_transient(folder, name, header, plan):
    """Codes, edge times and settling of every conversion after the warm-up ones."""
    half = spice.supply(header) / 2
    names = ["ref_clk", *EDGES, *COARSE_BITS, *FINE_BITS]
    time, columns = measure.read_wrdata(Path(folder) / f"{name}.dat", [f"v({item})" for item in names])
    wave = dict(zip(names, columns))
    rises = {item: measure.crossings(time, wave[item], half) for item in ("ref_clk", *EDGES)}
    switching = {item: np.sort(np.concatenate([measure.crossings(time, wave[item], half, True),
                                                measure.crossings(time, wave[item], half, False)]))
                 for item in COARSE_BITS + FINE_BITS}
    results = []
    for index, offset in enumerate(plan["offsets"]):
        if index < plan["warm_up"]:
            continue
        t_ref = _first_after(rises["ref_clk"], plan["ref_rise"][index] - 5e-12)
        if t_ref is None or t_ref > plan["ref_rise"][index] + 50e-12:
            raise BenchError(f"no ref_clk edge at conversion {index} in {name}")
        sample = t_ref + SAMPLE_AFTER_S
        bits = {item: int(np.interp(sample, time, wave[item]) > half) for item in COARSE_BITS + FINE_BITS}
        settle = t_ref
        for item in COARSE_BITS + FINE_BITS:
            moves = switching[item][(switching[item] > t_ref - 0.5e-9) & (switching[item] <= t_ref + WINDOW_S)]
            if moves.size:
                settle = max(settle, float(moves[-1]))
        edges = {item: _first_after(rises[item], t_ref - 0.1e-9, t_ref + 1.9e-9) for item in EDGES}
        results.append({
            "offset": offset,
            "nc": sum(bits[item] for item in COARSE_BITS),
            "nf": sum(bits[item] for item in FINE_BITS),
            "therm_c": "".join(str(bits[item]) for item in COARSE_BITS),
            "therm_f": "".join(str(bits[item]) for item in FINE_BITS),
            "t_ref": t_ref,
            "settle": settle - t_ref,
            "edges": {item: (None if value is None else value - t_ref) for item, value in edges.items()},
        })
    return results


def tdc_transient(folder, header, netlist, offsets_s, ta_en=1, tmax=STEP_S, chgtol=CHGTOL):
    """One transient over consecutive reference cycles; per conversion the codes and edge times, and the CPU seconds."""
    folder = spice.prepare(folder)
    header, netlist = str(Path(header).resolve()), str(Path(netlist).resolve())
    plan = write_transient(folder, "tdc_convert", header, netlist, offsets_s, ta_en, tmax, chgtol)
    cpu = plan["cpu"] + spice.run(folder, "tdc_convert")
    return read_transient(folder, "tdc_convert", header, plan), cpu


def residue(result):
    edges = result["edges"]
    if edges["res_a"] is None or edges["res_b"] is None:
        return None
    return edges["res_b"] - edges["res_a"]


def decode(coarse, fine):
    """D as tdc_decode gives it outside fallback."""
    return BIN_CODES * (coarse - 4) + fine - FINE_ZERO


def code(result):
    return decode(result["nc"], result["nf"]) + CODE_OFFSET


# BUFFER DELAY

def line_delays(folder, header, netlist):
    """tau_c, the start pin to tap 1 delay and the stop pin to arbiter clock delay, and the CPU seconds."""
    folder = spice.prepare(folder)
    header, netlist = str(Path(header).resolve()), str(Path(netlist).resolve())
    text = spice.fill("tdc_tau.sp", header=header, netlist=netlist, step="2e-12")
    cpu = spice.run(folder, "tdc_tau", text)
    values = spice.measures(folder, "tdc_tau", ["tau_c", "start_tap", "stop_clock"])
    return values, cpu


def tau_c(folder, header, netlist):
    values, _ = line_delays(folder, str(header), str(netlist))
    return values["tau_c"]


# ARBITER

def arbiter_decision(folder, header, netlist, gaps_ps=ARBITER_GAPS_PS):
    """Decision times at the stated gaps at the arbiter's inputs, and the CPU seconds.

    A first run finds how far the gaps at the inputs sit from the gaps between the sources, and a
    second run with the sources shifted by that much is the one reported.
    """
    first, cpu = _arbiter_run(Path(folder) / "pass1", header, netlist, gaps_ps, 0.0)
    shift = float(np.median([item["gap_s"] - gap * 1e-12 for gap, item in first.items()]))
    second, used = _arbiter_run(Path(folder) / "pass2", header, netlist, gaps_ps, shift)
    return second, cpu + used


def _arbiter_run(folder, header, netlist, gaps_ps, shift_s):
    """Time from the stop at the arbiter to its settled bit, for each tap-to-stop gap of both signs.

    Each arbiter first latches the opposite decision (a 30 ps gap of the other sign), so the bit
    moves in the measured conversion. Positive gaps have the tap first. The time runs to the later of
    the mutex outputs parting by 0.8 vdd and the held bit's last move.
    """
    folder = spice.prepare(folder)
    header, netlist = str(Path(header).resolve()), str(Path(netlist).resolve())
    gaps = [sign * gap for gap in gaps_ps for sign in (1, -1)]
    first_stop, second_stop = 0.25e-9, 0.65e-9
    lines = []
    for index, gap in enumerate(gaps):
        preset = -30.0 if gap > 0 else 30.0
        tap_times = [first_stop - preset * 1e-12, second_stop - gap * 1e-12 + shift_s]
        tap = []
        stop = []
        for tap_time, stop_time in zip(tap_times, [first_stop, second_stop]):
            tap += [(tap_time - EDGE_S / 2, 0), (tap_time + EDGE_S / 2, 1), (tap_time + 0.3e-9, 1),
                    (tap_time + 0.3e-9 + EDGE_S, 0)]
            stop += [(stop_time - EDGE_S / 2, 0), (stop_time + EDGE_S / 2, 1), (stop_time + 0.3e-9, 1),
                     (stop_time + 0.3e-9 + EDGE_S, 0)]
        lines.append(f"Vt{index} tap_source{index} 0 pwl(0 0 {_pwl(tap)})")
        lines.append(f"Vs{index} stop_source{index} 0 pwl(0 0 {_pwl(stop)})")
        lines.append(f"Xu{index} vdd 0 tap_source{index} stop_source{index} tap{index} clk{index} "
                     f"held{index} arbiter_cell")
    probes = [f"v({kind}{index})" for index in range(len(gaps)) for kind in ("tap", "clk", "held")]
    probes += [f"v(xu{index}.xarb.{node})" for index in range(len(gaps)) for node in ("pass_n", "stop_n")]
    text = spice.fill("arbiter_decision.sp", header=header, netlist=netlist, cells="\n".join(lines),
                      data="arbiter.dat", probes=" ".join(probes))
    cpu = spice.run(folder, "arbiter_decision", text)
    time, columns = measure.read_wrdata(folder / "arbiter.dat", probes)
    vdd = spice.supply(header)
    count = len(gaps)
    decision = {}
    for index, gap in enumerate(gaps):
        tap, clock, held = columns[3 * index:3 * index + 3]
        pass_n, stop_n = columns[3 * count + 2 * index:3 * count + 2 * index + 2]
        tap_rise = _first_after(measure.crossings(time, tap, vdd / 2), second_stop - 0.1e-9)
        clock_rise = _first_after(measure.crossings(time, clock, vdd / 2), second_stop - 0.1e-9)
        if tap_rise is None or clock_rise is None:
            raise BenchError(f"arbiter at gap {gap:+g} ps: no input edge")
        # decided once the mutex outputs are 0.8 vdd apart, and settled once the held bit stops moving
        split = np.abs(pass_n - stop_n)
        after = time > second_stop - 0.1e-9
        ends = measure.crossings(time[after], split[after], 0.8 * vdd)
        moves = np.concatenate([measure.crossings(time, held, vdd / 2, True),
                                measure.crossings(time, held, vdd / 2, False)])
        moves = moves[moves > second_stop - 0.1e-9]
        window = (time > clock_rise + 0.2e-9) & (time < clock_rise + 0.23e-9)
        if not np.all(split[window] > 0.8 * vdd):
            raise BenchError(f"arbiter at gap {gap:+g} ps is undecided 200 ps after the stop")
        passed = bool(np.mean(pass_n[window]) < np.mean(stop_n[window]))
        if int(held[-1] > vdd / 2) != int(passed):
            raise BenchError(f"arbiter at gap {gap:+g} ps holds a bit against its mutex")
        settled = max([clock_rise] + list(ends[:]) + list(moves))
        decision[gap] = {"decision_s": float(settled - clock_rise), "gap_s": float(clock_rise - tap_rise),
                         "passed": passed}
    return decision, cpu


# LOOP GAIN AT THE LOCK POINT

def _gap_curve(residues_ps, gaps_ps):
    try:
        residues = np.asarray(residues_ps, dtype=float)
        gaps = np.asarray(gaps_ps, dtype=float)
    except (TypeError, ValueError) as error:
        raise BenchError(f"amplifier transfer is not numeric: {error}") from error
    if residues.ndim != 1 or residues.shape != gaps.shape or residues.size < 2:
        raise BenchError("amplifier transfer needs two or more residues with one gap each")
    if not (np.all(np.isfinite(residues)) and np.all(np.isfinite(gaps))):
        raise BenchError("amplifier transfer holds a value that is not finite")
    if np.any(np.diff(residues) <= 0) or np.any(np.diff(gaps) <= 0):
        raise BenchError("residues and gaps of an amplifier transfer must both rise strictly")
    return residues, gaps


def residue_at(residues_ps, gaps_ps, gap_ps, tau_ps):
    """Residue at which the piecewise-linear gap curve reaches gap_ps.

    The end segments may be extended by END_EXTENSION tau_c of residue, no further.
    """
    residues, gaps = _gap_curve(residues_ps, gaps_ps)
    if gap_ps < gaps[0]:
        residue = residues[0] + (gap_ps - gaps[0]) * (residues[1] - residues[0]) / (gaps[1] - gaps[0])
    elif gap_ps > gaps[-1]:
        residue = residues[-1] + (gap_ps - gaps[-1]) * (residues[-1] - residues[-2]) / (gaps[-1] - gaps[-2])
    else:
        return float(np.interp(gap_ps, gaps, residues))
    if not residues[0] - END_EXTENSION * tau_ps <= residue <= residues[-1] + END_EXTENSION * tau_ps:
        raise BenchError(f"a gap of {gap_ps:.2f} ps lies beyond the amplifier's measured residues")
    return float(residue)


def lock_gain_error(residues_ps, gaps_ps, tau_ps):
    """Loop-gain error in lock from one amplifier transfer: (error, lock residue ps, local gain).

    Fine tap k counts once the amplified gap reaches k tau_c, and the decode takes off the step that
    the residue lags by, so D = 0 spans the residues over which the gap runs from 5 to 6 tau_c, and
    the local gain is tau_c over that width. The calibration walks about 2.4 coarse bins and every
    bin adds 8 codes whatever the amplifier's mean gain, so it measures tau_c / 8 and the error is
    the local gain over 8.
    """
    if not (np.isfinite(tau_ps) and tau_ps > 0):
        raise BenchError("tau_c must be a positive number")
    low, high = (residue_at(residues_ps, gaps_ps, tap * tau_ps, tau_ps) for tap in LOCK_TAPS)
    local = (LOCK_TAPS[1] - LOCK_TAPS[0]) * tau_ps / (high - low)
    return local / BIN_CODES, 0.5 * (low + high), local


def largest_root(alpha, beta, delay):
    """Largest root magnitude of 1 + L(z), from z^d (z - 1)^2 + (alpha + beta) z - alpha."""
    polynomial = np.zeros(delay + 3)
    polynomial[:3] = (1.0, -2.0, 1.0)
    polynomial[-2] += alpha + beta
    polynomial[-1] -= alpha
    return float(np.max(np.abs(np.roots(polynomial))))


def mismatch_loop(transfers, tau_ps, delay=LOOP_DELAY, alpha=ALPHA, beta=BETA):
    """Per-seed loop-gain error, bandwidth and peaking, and the worst over the seeds.

    transfers holds one (residues_ps, gaps_ps) pair a seed; both gains scale by the seed's error.
    """
    if len(transfers) == 0:
        raise BenchError("no amplifier transfers")
    seeds = []
    for residues, gaps in transfers:
        error, residue, local = lock_gain_error(residues, gaps, tau_ps)
        if largest_root(alpha * error, beta * error, delay) >= 1.0:
            raise BenchError(f"the loop is unstable at a loop-gain error of {error:.3f}")
        bandwidth, peaking = loop_response.bandwidth_and_peaking(alpha * error, beta * error, delay)
        seeds.append({"error": error, "lock_residue_ps": residue, "local_gain": local,
                      "bandwidth_mhz": bandwidth / 1e6, "peaking_db": peaking})
    return {
        "seeds": seeds,
        "bandwidth_min_mhz": min(seed["bandwidth_mhz"] for seed in seeds),
        "bandwidth_max_mhz": max(seed["bandwidth_mhz"] for seed in seeds),
        "peaking_max_db": max(seed["peaking_db"] for seed in seeds),
    }


def mismatch_report(transfers, tau_ps):
    """Bench lines of the loop under mismatch. A seed whose transfer does not rise gives no
    bandwidth figures, only a line that says why, so rows that need them fail as unmeasured while
    the bench's other figures stand."""
    try:
        loop = mismatch_loop(transfers, tau_ps)
    except BenchError as error:
        return [f"# no bandwidth under mismatch: {error}"]
    lines = [f"# seed {seed}: lock residue {item['lock_residue_ps']:.2f} ps, local gain "
             f"{item['local_gain']:.2f}, loop-gain error {item['error']:.3f}, "
             f"{item['bandwidth_mhz']:.2f} MHz, {item['peaking_db']:.2f} dB"
             for seed, item in zip(ta_bench.SEEDS, loop["seeds"])]
    return lines + [f"bandwidth_mismatch_min_mhz = {loop['bandwidth_min_mhz']:.2f}",
                    f"bandwidth_mismatch_max_mhz = {loop['bandwidth_max_mhz']:.2f}",
                    f"peaking_mismatch_db = {loop['peaking_max_db']:.2f}"]


# BENCH

def sweep_offsets(delays):
    """fb offsets over two whole coarse bins around thermometer 4, half a fine step apart."""
    tau = delays["tau_c"]

    def boundary(count):
        return delays["start_tap"] + (count - 1) * tau - delays["stop_clock"]

    low = boundary(SWEEP_LOW_BIN) - SWEEP_MARGIN * tau
    high = boundary(SWEEP_HIGH_BIN) + SWEEP_MARGIN * tau
    count = int(np.ceil((high - low) / (SWEEP_STEP * tau))) + 1
    return low + np.arange(count) * SWEEP_STEP * tau


def plan_sweep(folder, header, netlist, offsets, runs=SWEEP_RUNS):
    """Decks for the sweep split into runs."""
    plans = {}
    for index, chunk in enumerate(np.array_split(np.asarray(offsets), runs)):
        sub = spice.prepare(Path(folder) / f"sweep{index}")
        plans[f"sweep{index}"] = (sub, write_transient(sub, "tdc_convert", header, netlist, list(chunk)))
    return plans


def run_plans(plans, header):
    """Every planned run, RUN_WIDTH at a time; results by key and the CPU seconds."""
    keys = list(plans)
    cpu = sum(plans[key][1]["cpu"] for key in keys)
    cpu += sum(spice.run_all([(plans[key][0], "tdc_convert") for key in keys], width=spice.RUN_WIDTH))
    return {key: read_transient(plans[key][0], "tdc_convert", header, plans[key][1]) for key in keys}, cpu


def main():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/tdc"))
    if not header or not netlist:
        sys.exit("tdc_bench.py runs under signoff: SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    header, netlist = str(Path(header).resolve()), str(Path(netlist).resolve())
    folder = spice.prepare(folder.resolve())
    vdd = spice.supply(header)
    cpu = 0.0

    # line delays and arbiter
    delays, used = line_delays(folder / "tau", header, netlist)
    cpu += used
    print(f"tau_c_ps = {delays['tau_c'] * 1e12:.3f}")
    print(f"fine_step_design_ps = {delays['tau_c'] * 1e12 / 8:.3f}")
    decision, used = arbiter_decision(folder / "arbiter", header, netlist)
    cpu += used
    for gap, item in decision.items():
        label = f"{'m' if gap < 0 else ''}{abs(gap):g}".replace(".", "p")
        print(f"arbiter_decision_ps_gap{label} = {item['decision_s'] * 1e12:.2f}")
    print(f"arbiter_decision_max_ps = {max(item['decision_s'] for item in decision.values()) * 1e12:.2f}")

    # transfer sweep
    offsets = sweep_offsets(delays)
    plans = plan_sweep(folder, header, netlist, offsets)
    runs, used = run_plans(plans, header)
    cpu += used
    results = [item for key in sorted(runs) if key.startswith("sweep") for item in runs[key]]
    delays_s = np.array([item["offset"] for item in results])
    codes = np.array([code(item) for item in results])
    mean, widths = code_widths(delays_s, codes)
    missing = missing_codes(codes)
    print(f"fine_step_ps = {mean * 1e12:.3f}")
    print(f"widest_code_steps = {max(widths.values()) / mean:.3f}")
    print(f"narrowest_code_steps = {min(widths.values()) / mean:.3f}")
    print(f"missing_codes = {len(missing)}")
    print(f"monotonic = {monotonic(delays_s, codes)}")
    print(f"sweep_points = {len(results)}")
    print(f"settle_max_ps = {max(item['settle'] for item in results) * 1e12:.1f}")
    with open(folder / "tdc_transfer.txt", "w") as handle:
        handle.write("# offset_ps nc nf code residue_ps gap_ps therm_c therm_f settle_ps\n")
        for item in results:
            value = residue(item)
            edges = item["edges"]
            gap = (None if edges["amp_a"] is None or edges["amp_b"] is None
                   else edges["amp_b"] - edges["amp_a"])
            handle.write(f"{item['offset'] * 1e12:9.3f} {item['nc']} {item['nf']} {code(item):3d} "
                         f"{'nan' if value is None else f'{value * 1e12:.3f}'} "
                         f"{'nan' if gap is None else f'{gap * 1e12:.2f}'} {item['therm_c']} "
                         f"{item['therm_f']} {item['settle'] * 1e12:.1f}\n")
        handle.write("# code edges, ps: " + " ".join(f"{key}:{value * 1e12:.3f}"
                                                     for key, value in code_edges(delays_s, codes).items()) + "\n")
        handle.write(f"# missing codes: {missing}\n")
    print(f"tdc_cpu_s = {cpu:.1f}")

    # amplifier under mismatch
    amplifier = ta_bench.measure(str(folder / "amplifier"), header, netlist, vdd)
    for line in ta_bench.nominal_gain_lines(amplifier):
        print(line)
    print(f"ta_gain_error_pct = {amplifier['gain_error_pct']:.3f}")
    print(f"ta_gain_min = {amplifier['gain_min']:.3f}")
    print(f"ta_gain_max = {amplifier['gain_max']:.3f}")
    for key in ("fast_period_ps", "slow_period_ps"):
        print(f"ta_{key} = {amplifier[key]:.2f}")
    cpu += amplifier["cpu_s"]

    # loop under mismatch, from the same seeds
    for line in mismatch_report(amplifier["seed_transfers"], amplifier["tau_c_ps"]):
        print(line)
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, spice.BenchError, measure.MeasureError) as error:
        sys.exit(f"tdc bench failed: {error}")
