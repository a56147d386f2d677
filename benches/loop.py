#!/usr/bin/env python3
"""Loop bench: block fits on transistors, the settling run, the ten-cycle transistor run and the
settling run against the signed model."""

import argparse
import json
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import block_fits, dco_bench, flow_bench, measure, model_bench, spice, tdc_bench  # noqa: E402
from benches.spice import BenchError  # noqa: E402

REFERENCE_HZ = 250e6
REFERENCE_S = 1 / REFERENCE_HZ
TARGET_HZ = 5.0e9
DIV_M = 2
RATIO = 2 * (8 + DIV_M)

WINDOW_STEPS = 6
HOLD_CYCLES = 10
SETTLE_CYCLES = 40          # cycles 0 to 39: the agreement's 40 samples, the hold window in their tail
TX_CYCLES = 10
AGREEMENT_CYCLES = 40
STEP_CYCLE = 1
CHECK_CYCLE = 6
LOOP_DELAY = 2

# RING PRERUNS
# The preruns read the ring from the first fb edge after RING_SETTLE_S, over whole fb periods at a
# whole code, and the ten-cycle run takes that edge as its cycle 0. The two halves of the reading
# must agree to within SETTLED_LSB, or the ring has not settled. With its off taps held, the ring
# is within about 0.05 LSB from its first whole fb period at 3 ns; with floating taps it moved by
# 1.5 LSB over its first 12 ns at ss_hot, which the check catches from 8 ns.
RING_SETTLE_S = 8e-9
FREQUENCY_PERIODS = 4
SETTLED_LSB = 0.15
FREQUENCY_RUNS = 2
PRERUN_EDGES = 2            # reference edges of the frequency prerun, for the receiver's delay

ACQUISITION_LEFT_HZ = 2.5e6
STEP_TAU_C = 2              # phase step, half the coarse range
SOURCE_OHM = 200
EDGE_S = 20e-12
LOAD_F = 50e-15
RESET_S = 0.3e-9
SUPPLY_RAMP_S = 100e-12
FIRST_EDGE_S = 1.0e-9
# The reference starts low, so the receiver's coupling node starts at the level it has ahead of a
# rising edge; from vdd / 2 its 1 Mohm bias would take about 30 reference cycles to get there.
RECEIVER_START = 0.12
CODE_LOW, CODE_HIGH = 8, 54

# the ring's period moves with the time step, so the transistor runs use the DCO bench's step
OSCILLATOR_STEP_S = dco_bench.MAX_STEP_S

# The settling run takes the tdc bench's converged chgtol of 1e-18 and lets the step grow to 20 ps
# while the TDC is idle. The ten-cycle run judges signs and counts only and runs at the ring's own
# step, at 1e-17, which its ff_cold run needs. The anchor prerun takes the same chgtol, since it
# must give the ten-cycle run's fb edges: at 1e-16 they came 0.2 to 0.6 ps later over cycles 0 to 7
# at ss_hot. The frequency preruns keep 1e-16, 13 ppm from 1e-17. Every loop deck sets xtrtol,
# because ngspice otherwise cuts trtol to 1 for the whole circuit once it holds the logic's bridges
# (doc/datasheet.rst, time step and tolerance).
SETTLE_STEP_S = 20e-12
FREQUENCY_CHGTOL = 1e-16
TX10_CHGTOL = 1e-17
# the last cycle's D is logged on the falling reference edge, half a period after its rise
LOG_MARGIN_S = 0.2e-9


def compile_logic(folder):
    # the wrapper goes first so that the RTL takes its timescale
    sources = [str(ROOT / "benches" / "pll_cosim.sv")]
    sources += sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    subprocess.run(["iverilog", "-g2012", "-o", str(folder / "pll_cosim.vvp"), *sources],
                   check=True)


def prepare(folder, band, code, gain):
    spice.prepare(folder)
    compile_logic(folder)
    write_preset(folder, band, code, gain)


def code_q6(code):
    return int(round(code * 64))


def held_code(code):
    """The whole code that the logic puts on the bank from a preset until its loop runs."""
    return code_q6(code) // 64


def write_preset(folder, band, code, gain):
    gain_q8 = int(round(gain * 256))
    (folder / "pll_preset.txt").write_text(f"{band} {code_q6(code)} {gain_q8} {DIV_M} 0\n")


# SOURCES

def reference_pwl(edges, stop, vdd):
    """Square reference with the given rising edges, 50% duty and finite edges."""
    points = [(0.0, 0.0)]
    for edge in edges:
        for at, level in ((edge, 0.0), (edge + EDGE_S, vdd),
                          (edge + REFERENCE_S / 2, vdd), (edge + REFERENCE_S / 2 + EDGE_S, 0.0)):
            if at > points[-1][0] and at < stop:
                points.append((at, level))
    return " ".join(f"{at:.6e} {level:.4f}" for at, level in points)


def bus(prefix, high):
    return " ".join(f"{prefix}{index}" for index in range(high, -1, -1))


CONTROL = f"{bus('band', 6)} {bus('fine', 62)} {bus('div_m', 2)}"


CORE = ROOT / "spice" / "pll_core.sp"


def deck_fields(header, netlist, vdd, edges, stop, step_s, release_s=RESET_S):
    return {"header": header, "netlist": netlist, "core": CORE, "control": CONTROL,
            "sources": sources(vdd, edges, stop, ramp=True, release_s=release_s),
            "stop": f"{stop:.4e}",
            "step": f"{step_s * 1e12:.3g}p", "receiver_start": f"{RECEIVER_START * vdd:.4f}",
            "load": f"{LOAD_F}"}


def sources(vdd, edges, stop, ramp=False, release_s=RESET_S):
    # the logic sees reset only on a falling edge, so rst_n starts high
    supply = f"PWL(0 0 {SUPPLY_RAMP_S:.3e} {vdd})" if ramp else f"{vdd}"
    if release_s < RESET_S:
        raise BenchError(f"reset released at {release_s * 1e9:.3f} ns, before its pulse ends")
    return "\n".join([
        f"Vsupply vdd 0 {supply}",
        f"Vreference ref_source 0 PWL({reference_pwl(edges, stop, vdd)})",
        f"Rreference ref_source ref_in {SOURCE_OHM}",
        f"Vreset rst_n 0 PWL(0 {vdd} 0.1n {vdd} 0.12n 0 {release_s:.3e} 0 {release_s + 20e-12:.3e} {vdd})",
        "",
    ])


# OSCILLATOR LAW
# The settling run's DCO is the signed model's band table in the fitted band, shifted by what the
# transistor ring in the loop decks reads against it near the lock code.

def oscillator_law(table, band, offset_hz):
    """Period law of one band of the DCO table (block_fits), with a frequency offset."""
    band_load = sum(table["band_s"][bit] for bit in range(7) if not (band >> bit) & 1)
    return {"top_s": table["top_s"], "band_load_s": band_load, "fine_s": table["fine_s"],
            "curvature": table["curvature"], "offset_hz": offset_hz}


def law_hz(law, code):
    """Frequency at a fine code, as the DCO model (dco_model.sv) gives it plus the offset."""
    load = law["band_load_s"] + law["fine_s"] * (63 - code)
    return 1 / (law["top_s"] + load + law["curvature"] * load ** 2) + law["offset_hz"]


def law_code(law, frequency_hz):
    """Fractional fine code at which the law gives the frequency."""
    codes = np.linspace(0, 63, 6301)
    return float(codes[np.argmin(np.abs(law_hz(law, codes) - frequency_hz))])


def law_lsb_hz(law, code):
    return law_hz(law, code + 0.5) - law_hz(law, code - 0.5)


# SETTLING RUN: TRANSISTOR REFRX AND TDC, LOGIC, FITTED DCO AND DIVIDER

def fitted_oscillator(law, phase0, vdd):
    """Behavioural DCO and divider on the law; a phase integrator counts fb cycles."""
    count = " + ".join(f"v(fine{index})" for index in range(63))
    load = f"({law['band_load_s']:.9e} + {law['fine_s']:.9e} * (63 - v(count)))"
    return "\n".join([
        f".subckt fitted_dco_divider vdd vss {CONTROL} fb_clk",
        f"Bcount count vss V = ({count}) / {vdd}",
        f"Bphase vss phase I = 1e-9 * (1 / ({law['top_s']:.9e} + {load} + {law['curvature']:.9e}"
        f" * {load} * {load}) + {law['offset_hz']:.6e}) / {RATIO}",
        "Cphase phase vss 1e-9",
        f"Bedge edge vss V = {vdd / 2} * (1 + tanh(90 * sin(2 * pi * (v(phase) - {phase0:.9f}))))",
        f"Rsource edge fb_clk {SOURCE_OHM}",
        ".ends fitted_dco_divider",
        "",
    ])


def first_fb_edge(target_s, period_s, idle_period_s):
    """The first fb edge, inside the first idle period, from which whole periods reach the target."""
    count = int(np.ceil((target_s - idle_period_s) / period_s))
    first = target_s - count * period_s
    if count < 0 or not 0 < first <= idle_period_s:
        raise BenchError(f"no first fb edge inside {idle_period_s * 1e12:.1f} ps reaches the target")
    return first


def acquisition_preset(lock_code, hz_per_lsb):
    """The highest whole code that acquisition can leave: 2.5 MHz and half an LSB above lock."""
    return int(np.floor(lock_code + ACQUISITION_LEFT_HZ / hz_per_lsb + 0.5))


def settle_deck(header, netlist, vdd, law, tdc, preset_code, refrx_s):
    edges = [FIRST_EDGE_S + cycle * REFERENCE_S for cycle in range(SETTLE_CYCLES)]
    stop = edges[-1] + REFERENCE_S / 2 + LOG_MARGIN_S

    # fb of cycle 1 lands half the coarse range late, at the preset frequency, which the logic's
    # idle outputs put on the fine bus from the start.
    preset_hz = law_hz(law, preset_code)
    target = edges[1] + EDGE_S / 2 + refrx_s + tdc["lock_s"] + STEP_TAU_C * tdc["tau_c_s"]
    first_edge = first_fb_edge(target, RATIO / preset_hz, RATIO / preset_hz)
    phase0 = first_edge * preset_hz / RATIO
    return spice.fill("loop_settle.sp", fitted=fitted_oscillator(law, phase0, vdd),
                      **deck_fields(header, netlist, vdd, edges, stop, SETTLE_STEP_S))


def judge_settle(folder, vdd, tdc):
    log = measure.read_ctrl_log(folder / "ctrl_log.txt")
    time_s, (reference, feedback) = measure.read_wrdata(folder / "settle_wave.txt",
                                                        ["v(ref_clk)", "v(fb_clk)"])
    reference_edges = measure.crossings(time_s, reference, vdd / 2)
    reference_edges = reference_edges[reference_edges > FIRST_EDGE_S]
    feedback_edges = measure.crossings(time_s, feedback, vdd / 2)
    phase = measure.pair_edges(reference_edges, feedback_edges, REFERENCE_S / 2) - tdc["lock_s"]
    cycles = log["time"] > FIRST_EDGE_S + REFERENCE_S
    verdict = measure.settle_verdict(log["error"][cycles], phase[1:], WINDOW_STEPS, HOLD_CYCLES,
                                     1 / TARGET_HZ)
    verdict["cycles"] = int(np.count_nonzero(cycles))
    verdict["phase_s"] = phase
    verdict["final_code"] = float(log["integrator"][-1])
    verdict["last_error_steps"] = int(log["error"][-1])
    verdict["limit_cycle_steps"] = measure.peak_to_peak_tail(log["error"][cycles], HOLD_CYCLES)
    verdict["error_steps"] = log["error"][cycles]
    verdict["feedback_edges"] = feedback_edges
    return verdict


def preset_frequency(folder, feedback_edges, band, preset_code):
    """Mean frequency over the fb periods that ran at the preset, up to the first other code."""
    codes = measure.read_code_log(folder / "code_log.txt")
    before = np.nonzero(feedback_edges < codes["time"][0])[0]
    edges = feedback_edges[before[-1] if before.size else 0:]
    applied = measure.period_values(edges, codes["time"], codes["code"])
    bands = measure.period_values(edges, codes["time"], codes["band"])
    other = np.nonzero((applied != preset_code) | (bands != band))[0]
    periods = int(other[0]) if other.size else applied.size
    if periods < 1:
        raise BenchError(f"the settling run's first fb period ran at code {applied[0]}, "
                         f"not at the preset {preset_code}")
    return RATIO * periods / (edges[periods] - edges[0]), periods


# RING PRERUNS AND TEN-CYCLE RUN: THE DCO AND DIVIDER ON TRANSISTORS

def lead_in(cycle0_s):
    """Reference edges ahead of cycle 0 from FIRST_EDGE_S on, and the reset release ahead of
    cycle -1, in the low half of the reference between its edges.

    The receiver settles on the reference, but with the logic held in reset the bank holds the
    preset's whole code and the dither waits, so the loop starts on cycle -1 as from a reset."""
    count = int(np.floor((cycle0_s - FIRST_EDGE_S) / REFERENCE_S))
    if count < 1:
        raise BenchError(f"cycle 0 at {cycle0_s * 1e9:.2f} ns leaves no cycle -1")
    return ([cycle0_s - cycle * REFERENCE_S for cycle in range(count, 0, -1)],
            cycle0_s - 1.25 * REFERENCE_S)


def logic_alone_deck(header, netlist, vdd, edges, stop, band, code, chgtol, release_s=RESET_S):
    """DCO, divider and logic with the TDC reading lock, to find where the fb edges fall."""
    startup = (dco_bench.startup_ic(dco="xdco", divider="xdivider", div_m=DIV_M, band=band,
                                    fine_units=held_code(code))
               + f" v(xrefrx.x)={RECEIVER_START * vdd:.4f}")
    return spice.fill("loop_prerun.sp", band=bus("band", 6), fine=bus("fine", 62),
                      div_m=bus("div_m", 2), startup=startup, chgtol=f"{chgtol:g}",
                      **deck_fields(header, netlist, vdd, edges, stop, OSCILLATOR_STEP_S, release_s))


def tx10_deck(header, netlist, vdd, edges, stop, band, code, core, meters, release_s):
    startup = (dco_bench.startup_ic(dco="xcore.xdco", divider="xcore.xdivider", div_m=DIV_M,
                                    band=band, fine_units=held_code(code))
               + f" v(xcore.xphase.xrefrx.x)={RECEIVER_START * vdd:.4f}")
    fields = deck_fields(header, netlist, vdd, edges, stop, OSCILLATOR_STEP_S, release_s)
    fields["core"] = core
    return spice.fill("loop_tx10.sp", startup=startup, meters=" ".join(meters.values()),
                      chgtol=f"{TX10_CHGTOL:g}", **fields)


def read_prerun(folder, vdd):
    """Receiver delay of the first edge, and the ck and fb edges of a prerun."""
    time_s, (reference, feedback, clock) = measure.read_wrdata(
        folder / "prerun_wave.txt", ["v(ref_clk)", "v(fb_clk)", "v(ck)"])
    # the supply ramp can leave a crossing ahead of the first reference edge
    reference_edges = measure.crossings(time_s, reference, vdd / 2)
    return (reference_edges[reference_edges > 0.5 * FIRST_EDGE_S],
            measure.crossings(time_s, feedback, vdd / 2), measure.crossings(time_s, clock, vdd / 2))


def receiver_delay(reference_edges, source_edge_s):
    """ref_clk's crossing after the source edge's midpoint."""
    later = reference_edges[reference_edges > source_edge_s]
    if later.size == 0:
        raise BenchError("no ref_clk edge after the reference's first edge")
    delay = later[0] - (source_edge_s + EDGE_S / 2)
    if not 0 < delay < 100e-12:
        raise BenchError(f"receiver delay of {delay * 1e12:.1f} ps is not a delay")
    return delay


def ring_reading(folder, feedback_edges, clock_edges, band, periods, lsb_hz):
    """The ring's frequency over whole fb periods from the first fb edge after RING_SETTLE_S, with
    the codes that the logic applied in them; both halves of the reading must agree."""
    edges = feedback_edges[feedback_edges > RING_SETTLE_S][:periods + 1]
    if edges.size < periods + 1:
        raise BenchError(f"the prerun holds {edges.size} fb edges after "
                         f"{RING_SETTLE_S * 1e9:g} ns, {periods + 1} needed")
    counts = measure.counts_between(clock_edges, edges)
    if np.any(counts != RATIO):
        raise BenchError(f"the divider counted {counts.tolist()} ck periods, {RATIO} expected")
    log = measure.read_code_log(folder / "code_log.txt")
    if np.any(measure.period_values(edges, log["time"], log["band"]) != band):
        raise BenchError(f"the prerun's band left {band}")
    applied = measure.period_values(edges, log["time"], log["code"])
    frequency = RATIO / np.diff(edges)
    half = periods // 2
    drift = frequency[half:].mean() - frequency[:half].mean()
    if abs(drift) > SETTLED_LSB * lsb_hz:
        raise BenchError(f"the ring moved {drift / 1e6:.3f} MHz between the halves of its reading "
                         f"from {edges[0] * 1e9:.2f} ns, so it has not settled")
    return {"hz": RATIO * periods / (edges[-1] - edges[0]), "drift_hz": drift, "codes": applied,
            "edges": edges, "period_hz": frequency}


# SUPPLY METERS

BLOCKS = ("refrx", "coarse_line", "time_amp", "fine_line", "dco", "divider", "outbuf")
# The meters' sum may differ from the supply's power by the shunts on the top vdd node alone,
# about a nanowatt, so a microwatt left over means a block that no meter sees.
METER_RESIDUE_W = 1e-6


def metered_core(text, top="xcore"):
    """pll_core with each analog block fed from vdd through a 0 V source of its own.

    Returns the netlist and the current vector of each block's source. Only the supply pin of
    each block instance changes, so every signal between the blocks stays as it was.
    """
    lines = text.splitlines()
    statements = []
    start = 0
    while start < len(lines):
        end = start + 1
        while end < len(lines) and lines[end].startswith("+"):
            end += 1
        statements.append(lines[start:end])
        start = end

    # instance path of every subcircuit, from where the next one up places it
    parents = {}
    subcircuit = None
    for statement in statements:
        tokens = " ".join(line.lstrip("+") for line in statement).split()
        if not tokens:
            continue
        if tokens[0].lower() == ".subckt":
            subcircuit = tokens[1].lower()
        elif tokens[0].lower() == ".ends":
            subcircuit = None
        elif tokens[0][0] in "xX" and subcircuit is not None:
            parents[tokens[-1].lower()] = (subcircuit, tokens[0].lower())

    def path(name):
        if name == "pll_core":
            return top
        if name not in parents:
            raise BenchError(f"subcircuit {name} is never placed under pll_core")
        parent, instance = parents[name]
        return f"{path(parent)}.{instance}"

    output = []
    meters = {}
    subcircuit = None
    for statement in statements:
        tokens = " ".join(line.lstrip("+") for line in statement).split()
        if tokens and tokens[0].lower() == ".subckt":
            subcircuit = tokens[1].lower()
        if tokens and tokens[0][0] in "xX" and tokens[-1].lower() in BLOCKS:
            block = tokens[-1].lower()
            if block in meters:
                raise BenchError(f"{block} is placed more than once in the core")
            if len(tokens) < 3 or tokens[1].lower() != "vdd":
                raise BenchError(f"{tokens[0]} does not take vdd as its first pin")
            source = f"Vpower_{block}"
            output.append(f"{source} vdd vdd_{block} 0")
            for index, line in enumerate(statement):
                renamed = re.sub(r"(?<!\S)vdd(?!\S)", f"vdd_{block}", line, count=1,
                                 flags=re.IGNORECASE)
                if renamed != line:
                    statement = statement[:index] + [renamed] + statement[index + 1:]
                    break
            meters[block] = f"i(v.{path(subcircuit)}.{source.lower()})"
        output.extend(statement)
    missing = [block for block in BLOCKS if block not in meters]
    if missing:
        raise BenchError(f"no instance of {missing} in the core")
    return "\n".join(output) + "\n", {block: meters[block] for block in BLOCKS}


def judge_tx10(folder, vdd, tdc, first_cycle_s, meters):
    names = ["v(xcore.ref_clk)", "v(xcore.fb_clk)", "v(xcore.ck)", "i(vsupply)"]
    time_s, columns = measure.read_wrdata(folder / "tx10_wave.txt", names + list(meters.values()))
    reference, feedback, clock, current = columns[:4]
    all_reference = measure.crossings(time_s, reference, vdd / 2)
    all_reference = all_reference[all_reference > 0.5 * FIRST_EDGE_S]
    feedback_edges = measure.crossings(time_s, feedback, vdd / 2)
    clock_edges = measure.crossings(time_s, clock, vdd / 2)

    # cycle 0 is the last undelayed reference edge
    reference_edges = all_reference[all_reference > first_cycle_s - REFERENCE_S / 4]
    phase = measure.pair_edges(reference_edges, feedback_edges, REFERENCE_S / 2)
    counted = feedback_edges[(feedback_edges > reference_edges[0] - REFERENCE_S / 2)]
    counts = measure.counts_between(clock_edges, counted[:TX_CYCLES + 1])
    count_errors = int(np.count_nonzero(counts != RATIO))

    # D and the word taken on the falling edge of each cycle, from cycle -1, where the logic starts
    log = measure.read_ctrl_log(folder / "ctrl_log.txt")
    logged = all_reference[all_reference > first_cycle_s - 1.25 * REFERENCE_S]
    words, errors = [], []
    for edge in logged:
        later = np.nonzero(log["time"] > edge)[0]
        if later.size == 0:
            break
        words.append(log["word"][later[0]])
        errors.append(int(log["error"][later[0]]))
    first = logged.size - reference_edges.size
    if first != 1 or len(words) < first + CHECK_CYCLE + 1:
        raise measure.MeasureError("logic log ends before the check cycle")
    sign_ok = measure.step_verdict(words[first:], STEP_CYCLE, LOOP_DELAY, -1)
    closed = measure.gap_closed(phase, STEP_CYCLE, CHECK_CYCLE)

    stop = reference_edges[min(TX_CYCLES, len(reference_edges) - 1)]
    power_w, block_w = measure.block_powers(time_s, current, dict(zip(meters, columns[4:])), vdd,
                                            reference_edges[0], stop, METER_RESIDUE_W)
    return {"count_errors": count_errors, "sign_ok": sign_ok, "gap_closed": closed,
            "analog_power_mw": power_w * 1e3, "phase_ps": phase * 1e12,
            "error_steps": errors, "first_cycle": -first,
            "block_power_mw": {block: watts * 1e3 for block, watts in block_w.items()}}


# FITS

def detector_step(codes):
    """Mean TDC step (s) from a straight line through the unsaturated points of the fits' sweep,
    given as (offset ps, coarse count, fine count)."""
    offsets = np.array([offset for offset, _, _ in codes]) * 1e-12
    coarse = np.array([count for _, count, _ in codes])
    fine = np.array([count for _, _, count in codes])
    usable = (coarse > 0) & (coarse < 8)
    if np.count_nonzero(usable) < 3:
        raise BenchError("TDC sweep has fewer than three unsaturated points")
    steps = tdc_bench.decode(coarse, fine)
    slope = np.polyfit(offsets[usable], steps[usable], 1)[0]
    if slope <= 0:
        raise BenchError("TDC code does not rise with fb delay")
    return 1 / slope


# MAIN

def print_series(name, values, fmt="{:d}"):
    print(f"# {name}: " + " ".join(fmt.format(value) for value in values))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "build/loop"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "0.7")))
    args = parser.parse_args()
    if not args.header or not args.netlist:
        raise SystemExit("loop bench needs a corner header and a netlist")
    # each line reaches the bench's log as it is printed
    sys.stdout.reconfigure(line_buffering=True)
    header = Path(args.header).resolve()
    netlist = Path(args.netlist).resolve()
    base = Path(args.dir).resolve()
    base.mkdir(parents=True, exist_ok=True)
    vdd = args.vdd
    wall = time.time()

    # BLOCK FITS
    # The specification states power at the typical corner, where the logic's part comes from a
    # synthesis to the typical library; it runs beside the fits.
    power_pool = ThreadPoolExecutor(max_workers=1)
    logic_power = (power_pool.submit(flow_bench.synthesis_power, base / "power")
                   if os.environ.get("SIGNOFF_CORNER") == "tt" else None)

    # The settling run's oscillator and its TDC figures come from the fits that build the model
    # which signs the rows. Benches share no results, so these repeat the model bench's fits at
    # this corner, less the runs at both ends of the temperature range and the band reads: every
    # run of this bench stays at the corner's temperature, where the model's temperature terms are
    # exactly 1, and in one band.
    print(f"# block fits at {os.environ.get('SIGNOFF_CORNER', 'this corner')}")
    cpu = spice.children_cpu()
    signed = block_fits.fit_blocks(base / "fits", header, netlist, temperature_ends=False,
                                    band_reads=False)
    fit_cpu = spice.children_cpu() - cpu
    band, table = signed["band5"], signed["table"]
    lsb = block_fits.lsb_hz(table, band, TARGET_HZ)
    law = oscillator_law(table, band, 0.0)
    fit_code = law_code(law, TARGET_HZ)
    tdc = {"tau_c_s": signed["tau_c_s"], "lock_s": signed["tdc"]["lock_ps"] * 1e-12,
           "step_s": detector_step(signed["tdc"]["codes"])}
    gain = model_bench.manual_gain(signed, band)
    print(f"fit_band = {band}")
    print(f"fit_code = {fit_code:.3f}")
    print(f"fit_lsb_mhz = {lsb / 1e6:.4f}")
    print(f"fit_divider_delay_ps = {signed['divider_delay_s'] * 1e12:.2f}")
    print(f"fit_divider_miscounts = {sum(count != RATIO for count in signed['divider_counts'])}")
    print(f"fit_tau_c_ps = {tdc['tau_c_s'] * 1e12:.3f}")
    print(f"fit_tdc_step_ps = {tdc['step_s'] * 1e12:.3f}")
    print(f"fit_tdc_lock_ps = {tdc['lock_s'] * 1e12:.2f}")
    print(f"fit_gain = {gain:.4f}")
    print(f"fit_cpu_s = {fit_cpu:.1f}")
    fits_done = time.time()
    print(f"fit_wall_s = {fits_done - wall:.0f}")

    # RING FREQUENCY AT A WHOLE CODE
    # With a whole code the dither adds nothing, so every fb period of the reading runs at the code.
    # The table can sit several LSB off the ring in the loop decks, so a second reading is taken at
    # the whole code nearest the corrected lock code, where the table's slope no longer matters.
    prerun_cpu = 0.0
    whole = int(round(fit_code))
    for run in range(FREQUENCY_RUNS):
        frequency_dir = base / f"prerun{run}"
        prepare(frequency_dir, band, whole, gain)
        frequency_edges = [FIRST_EDGE_S + cycle * REFERENCE_S for cycle in range(PRERUN_EDGES)]
        frequency_stop = RING_SETTLE_S + (FREQUENCY_PERIODS + 1.25) * REFERENCE_S
        prerun_cpu += spice.run(frequency_dir, "prerun", logic_alone_deck(
            header, netlist, vdd, frequency_edges, frequency_stop, band, whole, FREQUENCY_CHGTOL))
        reference_edges, feedback_edges, clock_edges = read_prerun(frequency_dir, vdd)
        if run == 0:
            refrx_s = receiver_delay(reference_edges, FIRST_EDGE_S)
        reading = ring_reading(frequency_dir, feedback_edges, clock_edges, band, FREQUENCY_PERIODS,
                               lsb)
        if np.any(reading["codes"] != whole):
            raise BenchError(f"the prerun applied codes {sorted(set(reading['codes'].tolist()))}, "
                             f"not {whole}")
        np.savetxt(frequency_dir / "ring_frequency.txt",
                   np.column_stack([reading["edges"][:-1] * 1e9, reading["period_hz"] / 1e6]),
                   header=f"fb period start (ns)  DCO frequency (MHz), band {band} code {whole}",
                   fmt="%.4f")
        law = oscillator_law(table, band, reading["hz"] - law_hz(oscillator_law(table, band, 0.0),
                                                                 whole))
        lock_code = law_code(law, TARGET_HZ)
        print(f"fit_prerun{run}_code = {whole}")
        print(f"fit_prerun{run}_mhz = {reading['hz'] / 1e6:.3f}")
        print(f"fit_prerun{run}_drift_mhz = {reading['drift_hz'] / 1e6:.3f}")
        print(f"fit_prerun{run}_offset_mhz = {law['offset_hz'] / 1e6:.3f}")
        if int(round(lock_code)) == whole:
            break
        whole = int(round(lock_code))
    if not CODE_LOW <= lock_code <= CODE_HIGH:
        raise BenchError(f"the ring reaches 5.0 GHz at code {lock_code:.2f}, outside "
                         f"{CODE_LOW}-{CODE_HIGH}")
    print(f"fit_refrx_ps = {refrx_s * 1e12:.2f}")
    print(f"frequency_prerun_wall_s = {time.time() - fits_done:.0f}")
    print(f"fit_lock_code = {lock_code:.3f}")

    # SETTLING RUN FROM THE ERROR THAT ACQUISITION LEAVES
    # Acquisition counts to within 2.5 MHz and leaves the whole code nearest its count, so at worst
    # it leaves 2.5 MHz plus half an LSB. The logic holds the preset's whole code on the bank until
    # the loop runs, and the dither starts only then, so the preset is a whole code: the highest that
    # acquisition can leave.
    settle_dir = base / "settle"
    preset = acquisition_preset(lock_code, law_lsb_hz(law, lock_code))
    prepare(settle_dir, band, preset, gain)
    spice.write_deck(settle_dir, "settle", settle_deck(header, netlist, vdd, law, tdc, preset,
                                                       refrx_s))
    settle_process = spice.start(settle_dir, "settle")

    # ANCHOR PRERUN AT THE CORRECTED CODE
    # It has the ten-cycle run's reference edges up to cycle 0 and its reset, so the logic enters
    # its loop between the same fb edges and the dither applies the same codes. Cycle 0 is placed
    # on the last frequency prerun's first settled fb edge.
    anchor_dir = base / "anchor"
    prepare(anchor_dir, band, lock_code, gain)
    planned = reading["edges"][0] - tdc["lock_s"] - refrx_s - EDGE_S / 2
    lead_edges, release_s = lead_in(planned)
    anchor_edges = lead_edges + [planned + cycle * REFERENCE_S for cycle in range(CHECK_CYCLE + 1)]
    anchor_stop = anchor_edges[-1] + REFERENCE_S / 2
    prerun_cpu += spice.run(anchor_dir, "prerun", logic_alone_deck(
        header, netlist, vdd, anchor_edges, anchor_stop, band, lock_code, TX10_CHGTOL, release_s))
    reference_edges, feedback_edges, clock_edges = read_prerun(anchor_dir, vdd)
    anchor_refrx_s = receiver_delay(reference_edges, planned)
    reference_edges = reference_edges[reference_edges > planned]
    anchor_phase = measure.pair_edges(reference_edges, feedback_edges, REFERENCE_S / 4)
    if anchor_phase.size < CHECK_CYCLE + 1 or not np.all(np.isfinite(anchor_phase[:CHECK_CYCLE + 1])):
        raise BenchError("the anchor prerun has no fb edge near a reference edge of cycles 0 to "
                         f"{CHECK_CYCLE}")
    anchor = reference_edges[0] + anchor_phase[0]
    anchor_fb = reference_edges[:CHECK_CYCLE + 1] + anchor_phase[:CHECK_CYCLE + 1]
    log = measure.read_code_log(anchor_dir / "code_log.txt")
    anchor_codes = measure.period_values(anchor_fb, log["time"], log["code"])
    anchor_hz = RATIO * CHECK_CYCLE / (anchor_fb[-1] - anchor_fb[0])
    print(f"tx10_refrx_ps = {anchor_refrx_s * 1e12:.2f}")
    print(f"tx10_prerun_code = {anchor_codes.mean():.3f}")
    print(f"tx10_prerun_offset_mhz = {(anchor_hz - TARGET_HZ) / 1e6:.3f}")
    print(f"tx10_prerun_drift_ps = {(anchor_phase[CHECK_CYCLE] - anchor_phase[0]) * 1e12:.2f}")

    # TEN-CYCLE RUN FROM THE ANCHOR, THE REFERENCE PLACED IN LOCK
    tx_dir = base / "tx10"
    prepare(tx_dir, band, lock_code, gain)
    cycle0 = anchor - tdc["lock_s"] - anchor_refrx_s - EDGE_S / 2
    lead_edges, release_s = lead_in(cycle0)
    edges = lead_edges + [cycle0] + \
        [cycle0 + cycle * REFERENCE_S + STEP_TAU_C * tdc["tau_c_s"] for cycle in range(1, TX_CYCLES + 2)]
    tx_stop = cycle0 + (TX_CYCLES + 0.5) * REFERENCE_S
    core, meters = metered_core(CORE.read_text())
    (tx_dir / "pll_core_metered.sp").write_text(core)
    spice.write_deck(tx_dir, "tx10", tx10_deck(header, netlist, vdd, edges, tx_stop, band, lock_code,
                                               tx_dir / "pll_core_metered.sp", meters, release_s))
    tx_process = spice.start(tx_dir, "tx10")

    # A settling run that the loop drives away can stop on a time step too small; the ten-cycle
    # run is still judged before the bench fails on it.
    try:
        settle_cpu = spice.wait(settle_process, settle_dir, "settle")
        settle_failure = None
    except BenchError as error:
        settle_failure = error
    tx_cpu = spice.wait(tx_process, tx_dir, "tx10")

    tx = judge_tx10(tx_dir, vdd, tdc, cycle0, meters)
    tx_ok = tx["count_errors"] == 0 and tx["sign_ok"] and tx["gap_closed"]
    print_series(f"tx10 D by cycle from cycle {tx['first_cycle']}", tx["error_steps"])
    tx10_phase_ps = tx["phase_ps"] - tdc["lock_s"] * 1e12
    print_series("tx10 fb - ref_clk less the lock offset by cycle from cycle 0 (ps)", tx10_phase_ps,
                 "{:.2f}")
    print(f"tx10_count_errors = {tx['count_errors']}")
    print(f"tx10_sign_ok = {int(tx['sign_ok'])}")
    print(f"tx10_gap_closed = {int(tx['gap_closed'])}")
    print(f"tx10_analog_power_mw = {tx['analog_power_mw']:.3f}")
    for block, milliwatts in tx["block_power_mw"].items():
        print(f"power_{block}_mw = {milliwatts:.4f}")
    print(f"power_analog_mw = {sum(tx['block_power_mw'].values()):.4f}")
    if logic_power is not None:
        logic_mw, power_cpu = logic_power.result()
        print(f"logic_power_mw = {logic_mw:.3f}")
        print(f"logic_power_cpu_s = {power_cpu:.1f}")
        print(f"power_mw = {tx['analog_power_mw'] + logic_mw:.3f}")
    power_pool.shutdown()
    print(f"prerun_cpu_s = {prerun_cpu:.1f}")
    print(f"tx10_cpu_s = {tx_cpu + prerun_cpu:.1f}")
    print(f"loop_wall_s = {time.time() - wall:.0f}")
    if settle_failure is not None:
        raise settle_failure

    settle = judge_settle(settle_dir, vdd, tdc)
    print(f"settle_locked = {int(settle['locked'])}")
    print(f"settle_slips = {int(settle['slipped'])}")
    print(f"settle_cycles = {settle['settle_cycle']}")
    print(f"settle_limit_cycle_steps = {settle['limit_cycle_steps']}")
    (settle_dir / "settle_error_steps.txt").write_text(
        " ".join(str(int(value)) for value in settle["error_steps"]) + "\n")
    print_series("settle D by cycle from cycle 1", settle["error_steps"])
    print(f"settle_final_code = {settle['final_code']:.3f}")
    print(f"settle_cpu_s = {settle_cpu:.1f}")
    print(f"locked = {int(settle['locked'] and tx_ok)}")

    # AGREEMENT WITH THE SIGNED MODEL
    # The model that signs the bandwidth, jitter, ramp and ratio rows runs the settling run's
    # phase step from the same band, whole code and gain. Its DCO is the law without the prerun's
    # offset, so it is given the frequency difference that the settling run measured at the preset
    # as an oscillator offset; a fractional code would start the model's dither from the first edge.
    cpu = spice.children_cpu()
    step_s = STEP_TAU_C * tdc["tau_c_s"]
    # The logic already acts on the fb edge of cycle 0, ahead of the step edge of cycle 1, so both
    # responses start at cycle 0 and the model takes the error measured there.
    transistors = settle["phase_s"][:AGREEMENT_CYCLES]
    if transistors.size < AGREEMENT_CYCLES or not np.all(np.isfinite(transistors)):
        raise BenchError(f"the settling run gave {transistors.size} paired cycles, "
                         f"{AGREEMENT_CYCLES} needed")
    settle_hz, preset_periods = preset_frequency(settle_dir, settle["feedback_edges"], band, preset)
    if abs(settle_hz - law_hz(law, preset)) > 0.25 * lsb:
        raise BenchError(f"the settling run's oscillator ran at {settle_hz / 1e6:.3f} MHz at its "
                         f"preset, {law_hz(law, preset) / 1e6:.3f} MHz expected")
    model_offset = settle_hz - law_hz(oscillator_law(table, band, 0.0), preset)
    print(f"settle_step_ps = {settle['phase_s'][1] * 1e12:.2f}")
    print(f"settle_step_target_ps = {step_s * 1e12:.2f}")
    print(f"settle_first_error_ps = {transistors[0] * 1e12:.2f}")
    print(f"settle_preset = {preset}")
    print(f"settle_preset_offset_mhz = {(settle_hz - TARGET_HZ) / 1e6:.3f}")
    print(f"settle_preset_periods = {preset_periods}")
    model_preset = {"band": band, "code": preset, "gain": gain, "phase_s": transistors[0],
                    "offset_hz": model_offset}
    print(f"agreement_model_offset_mhz = {model_offset / 1e6:.3f}")
    model = model_bench.phase_step_response(base / "agreement", model_bench.model_parameters(signed),
                                            model_preset, cycles=AGREEMENT_CYCLES)
    agreement = measure.agreement_share(transistors, model, step_s)
    np.savetxt(base / "agreement" / "phase_step.txt", np.column_stack([transistors, model]) * 1e12,
               header="settling run (ps)  model (ps), one row a reference cycle", fmt="%.3f")
    print(f"agreement_cpu_s = {spice.children_cpu() - cpu:.1f}")
    print(f"agreement_pct = {100 * agreement:.1f}")

    # the lock plot's data (doc/plots/plot_loop.py)
    (base / "lock_response.json").write_text(json.dumps({
        "corner": os.environ.get("SIGNOFF_CORNER", ""), "step_cycle": STEP_CYCLE,
        "check_cycle": CHECK_CYCLE, "window_steps": WINDOW_STEPS, "step_ps": step_s * 1e12,
        "fine_step_ps": tdc["tau_c_s"] / 8 * 1e12,
        "settle_error_steps": [int(value) for value in settle["error_steps"]],
        "settle_error_first_cycle": 1,
        "settle_phase_ps": (transistors * 1e12).round(3).tolist(),
        "model_phase_ps": (np.asarray(model) * 1e12).round(3).tolist(),
        "tx10_phase_ps": tx10_phase_ps.round(3).tolist(),
        "tx10_error_steps": tx["error_steps"], "tx10_error_first_cycle": tx["first_cycle"],
    }, indent=1) + "\n")
    print(f"wall_s = {time.time() - wall:.0f}")
    print(f"cpu_s = {spice.children_cpu():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, subprocess.CalledProcessError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
