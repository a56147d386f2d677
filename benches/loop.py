#!/usr/bin/env python3
"""Loop bench: DCO and TDC fits on transistors, the settling run and the ten-cycle transistor run."""

import argparse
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
AMPLIFIER_GAIN = 8

WINDOW_STEPS = 6
HOLD_CYCLES = 10
SETTLE_CYCLES = 40          # cycles 0 to 39: the agreement's 40 samples, the hold window in their tail
TX_CYCLES = 10
AGREEMENT_CYCLES = 40
DETECTOR_POINTS = 6
PRERUN_CYCLES = 2
STEP_CYCLE = 1
CHECK_CYCLE = 6
LOOP_DELAY = 2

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
# while the TDC is idle. The ten-cycle run judges signs and counts only, so it takes 1e-16 at the
# ring's own step. Every loop deck sets xtrtol, because ngspice otherwise cuts trtol to 1 for the
# whole circuit once it holds the logic's bridges (doc/datasheet.rst, time step and tolerance).
SETTLE_STEP_S = 20e-12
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


def write_preset(folder, band, code, gain):
    code_q6 = int(round(code * 64))
    gain_q8 = int(round(gain * 256))
    (folder / "pll_preset.txt").write_text(f"{band} {code_q6} {gain_q8} {DIV_M} 0\n")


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


def deck_fields(header, netlist, vdd, edges, stop, step_s):
    return {"header": header, "netlist": netlist, "core": CORE, "control": CONTROL,
            "sources": sources(vdd, edges, stop, ramp=True), "stop": f"{stop:.4e}",
            "step": f"{step_s * 1e12:.3g}p", "receiver_start": f"{RECEIVER_START * vdd:.4f}",
            "load": f"{LOAD_F}"}


def sources(vdd, edges, stop, ramp=False):
    # the logic sees reset only on a falling edge, so rst_n starts high
    supply = f"PWL(0 0 {SUPPLY_RAMP_S:.3e} {vdd})" if ramp else f"{vdd}"
    return "\n".join([
        f"Vsupply vdd 0 {supply}",
        f"Vreference ref_source 0 PWL({reference_pwl(edges, stop, vdd)})",
        f"Rreference ref_source ref_in {SOURCE_OHM}",
        f"Vreset rst_n 0 PWL(0 {vdd} 0.1n {vdd} 0.12n 0 {RESET_S:.3e} 0 {RESET_S + 20e-12:.3e} {vdd})",
        "",
    ])


# SETTLING RUN: TRANSISTOR REFRX AND TDC, LOGIC, FITTED DCO AND DIVIDER

def fitted_oscillator(fit, phase0, vdd):
    """Behavioural DCO and divider fitted at this corner; a phase integrator counts fb cycles."""
    count = " + ".join(f"v(fine{index})" for index in range(63))
    return "\n".join([
        f".subckt fitted_dco_divider vdd vss {CONTROL} fb_clk",
        f"Bcount count vss V = ({count}) / {vdd}",
        f"Bphase vss phase I = 1e-9 * ({fit['f_center']:.6e} + {fit['hz_per_lsb']:.6e}"
        f" * (v(count) - {fit['code_center']})) / {RATIO}",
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


def fitted_hz(fit, code):
    """The fitted oscillator's frequency at a fine code, linear in frequency."""
    return fit["f_center"] + fit["hz_per_lsb"] * (code - fit["code_center"])


def acquisition_preset(lock_code, hz_per_lsb):
    """The highest whole code that acquisition can leave: 2.5 MHz and half an LSB above lock."""
    return int(np.floor(lock_code + ACQUISITION_LEFT_HZ / hz_per_lsb + 0.5))


def settle_deck(header, netlist, vdd, fit, tdc, preset_code, refrx_s):
    edges = [FIRST_EDGE_S + cycle * REFERENCE_S for cycle in range(SETTLE_CYCLES)]
    stop = edges[-1] + REFERENCE_S / 2 + LOG_MARGIN_S

    # fb of cycle 1 lands half the coarse range late, at the preset frequency, which the logic's
    # idle outputs put on the fine bus from the start.
    preset_hz = fitted_hz(fit, preset_code)
    target = edges[1] + EDGE_S / 2 + refrx_s + tdc["lock_s"] + STEP_TAU_C * tdc["tau_c_s"]
    first_edge = first_fb_edge(target, RATIO / preset_hz, RATIO / preset_hz)
    phase0 = first_edge * preset_hz / RATIO
    return spice.fill("loop_settle.sp", fitted=fitted_oscillator(fit, phase0, vdd),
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
    return verdict


# TEN-CYCLE RUN: EVERY BLOCK ON TRANSISTORS

def logic_alone_deck(header, netlist, vdd, edges, stop, band, code):
    """DCO, divider and logic with the TDC reading lock, to find where the fb edges fall."""
    startup = (dco_bench.startup_ic(dco="xdco", divider="xdivider", div_m=DIV_M, band=band,
                                    fine_units=int(round(code)))
               + f" v(xrefrx.x)={RECEIVER_START * vdd:.4f}")
    return spice.fill("loop_prerun.sp", band=bus("band", 6), fine=bus("fine", 62),
                      div_m=bus("div_m", 2), startup=startup,
                      **deck_fields(header, netlist, vdd, edges, stop, OSCILLATOR_STEP_S))


def tx10_deck(header, netlist, vdd, edges, stop, band, code, core, meters):
    startup = (dco_bench.startup_ic(dco="xcore.xdco", divider="xcore.xdivider", div_m=DIV_M,
                                    band=band, fine_units=int(round(code)))
               + f" v(xcore.xphase.xrefrx.x)={RECEIVER_START * vdd:.4f}")
    fields = deck_fields(header, netlist, vdd, edges, stop, OSCILLATOR_STEP_S)
    fields["core"] = core
    return spice.fill("loop_tx10.sp", startup=startup, meters=" ".join(meters.values()), **fields)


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
    reference_edges = measure.crossings(time_s, reference, vdd / 2)
    feedback_edges = measure.crossings(time_s, feedback, vdd / 2)
    clock_edges = measure.crossings(time_s, clock, vdd / 2)

    # cycle 0 is the last undelayed reference edge
    reference_edges = reference_edges[reference_edges > first_cycle_s - REFERENCE_S / 4]
    phase = measure.pair_edges(reference_edges, feedback_edges, REFERENCE_S / 2)
    counted = feedback_edges[(feedback_edges > reference_edges[0] - REFERENCE_S / 2)]
    counts = measure.counts_between(clock_edges, counted[:TX_CYCLES + 1])
    count_errors = int(np.count_nonzero(counts != RATIO))

    # word taken on the falling edge of each cycle
    log = measure.read_ctrl_log(folder / "ctrl_log.txt")
    words = []
    for edge in reference_edges[:CHECK_CYCLE + 1]:
        later = np.nonzero(log["time"] > edge)[0]
        if later.size == 0:
            raise measure.MeasureError("logic log ends before the check cycle")
        words.append(log["word"][later[0]])
    sign_ok = measure.step_verdict(words, STEP_CYCLE, LOOP_DELAY, -1)
    closed = measure.gap_closed(phase, STEP_CYCLE, CHECK_CYCLE)

    stop = reference_edges[min(TX_CYCLES, len(reference_edges) - 1)]
    power_w, block_w = measure.block_powers(time_s, current, dict(zip(meters, columns[4:])), vdd,
                                            reference_edges[0], stop, METER_RESIDUE_W)
    return {"count_errors": count_errors, "sign_ok": sign_ok, "gap_closed": closed,
            "analog_power_mw": power_w * 1e3, "phase_ps": phase * 1e12,
            "block_power_mw": {block: watts * 1e3 for block, watts in block_w.items()}}


# FITS

def fit_oscillator(folder, header, netlist):
    """Band for the target at mid code, then the fine-code slope around it."""
    low, high = 0, 127
    while low < high:
        middle = (low + high) // 2
        if dco_bench.dco_frequency(folder, header, netlist, middle, 31) < TARGET_HZ:
            low = middle + 1
        else:
            high = middle
    for band in (low, low - 1, low + 1):
        if not 0 <= band <= 127:
            continue
        f_low = dco_bench.dco_frequency(folder, header, netlist, band, 16)
        f_high = dco_bench.dco_frequency(folder, header, netlist, band, 47)
        hz_per_lsb = (f_high - f_low) / 31
        if hz_per_lsb <= 0:
            raise BenchError(f"fine bank does not raise frequency at band {band}")
        code = 16 + (TARGET_HZ - f_low) / hz_per_lsb
        if CODE_LOW <= code <= CODE_HIGH:
            f_center = dco_bench.dco_frequency(folder, header, netlist, band, 31)
            return {"band": band, "code": code, "hz_per_lsb": hz_per_lsb,
                    "f_center": f_center, "code_center": 31}
    raise BenchError("no band reaches the target with a fine code inside 8-54")


def fit_detector(folder, header, netlist):
    """TDC code against fb delay on transistors: the step and the delay that reads D = 0."""
    tau_c = tdc_bench.tau_c(folder, header, netlist)
    offsets = np.linspace(1.5, 7.0, DETECTOR_POINTS) * tau_c
    results, _ = tdc_bench.tdc_transient(folder, header, netlist, list(offsets))
    coarse = np.array([result["nc"] for result in results])
    fine = np.array([result["nf"] for result in results])
    steps = AMPLIFIER_GAIN * (coarse - 4) + (fine - 4)
    usable = (coarse > 0) & (coarse < 8)
    if np.count_nonzero(usable) < 3:
        raise BenchError(f"TDC transfer has fewer than three unsaturated points: {list(steps)}")
    slope, intercept = np.polyfit(offsets[usable], steps[usable], 1)
    if slope <= 0:
        raise BenchError("TDC code does not rise with fb delay")
    return {"tau_c_s": tau_c, "step_s": 1 / slope, "lock_s": -intercept / slope,
            "codes": list(zip(coarse.tolist(), fine.tolist()))}


# MAIN

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "build/loop"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "0.7")))
    args = parser.parse_args()
    if not args.header or not args.netlist:
        raise SystemExit("loop bench needs a corner header and a netlist")
    header = Path(args.header).resolve()
    netlist = Path(args.netlist).resolve()
    base = Path(args.dir).resolve()
    vdd = args.vdd
    wall = time.time()

    # block fits at this corner
    # The specification states power at the typical corner, where the logic's part comes from a
    # synthesis to the typical library; it runs beside the fits.
    power_pool = ThreadPoolExecutor(max_workers=1)
    logic_power = (power_pool.submit(flow_bench.synthesis_power, base / "power")
                   if os.environ.get("SIGNOFF_CORNER") == "tt" else None)

    # the oscillator and detector fits run side by side, in folders of their own
    cpu = spice.children_cpu()
    with ThreadPoolExecutor(max_workers=2) as pool:
        detector_job = pool.submit(fit_detector, base / "tdc", header, netlist)
        fit = fit_oscillator(base / "dco", header, netlist)
        divider = dco_bench.divider_check(base / "dco", header, netlist, fit["band"],
                                          int(round(fit["code"])), DIV_M)
        tdc = detector_job.result()
    fit_cpu = spice.children_cpu() - cpu
    gain = TARGET_HZ * tdc["step_s"] / (REFERENCE_S * fit["hz_per_lsb"])
    print(f"fit_band = {fit['band']}")
    print(f"fit_code = {fit['code']:.3f}")
    print(f"fit_lsb_mhz = {fit['hz_per_lsb'] / 1e6:.4f}")
    print(f"fit_divider_delay_ps = {divider['delay_s'] * 1e12:.2f}")
    print(f"fit_divider_count = {divider['count']}")
    print(f"fit_tau_c_ps = {tdc['tau_c_s'] * 1e12:.3f}")
    print(f"fit_tdc_step_ps = {tdc['step_s'] * 1e12:.3f}")
    print(f"fit_tdc_lock_ps = {tdc['lock_s'] * 1e12:.2f}")
    print(f"fit_gain = {gain:.4f}")
    print(f"fit_cpu_s = {fit_cpu:.1f}")
    sys.stdout.flush()

    # fb timing of the transistor DCO and divider with the logic alone
    tx_dir = base / "tx10"
    prepare(tx_dir, fit["band"], fit["code"], gain)
    # long enough for the first fb edge after FIRST_EDGE_S + REFERENCE_S, the ten-cycle run's anchor
    prerun_stop = PRERUN_CYCLES * REFERENCE_S
    prerun_edges = [FIRST_EDGE_S + cycle * REFERENCE_S for cycle in range(PRERUN_CYCLES)]
    prerun_cpu = spice.run(tx_dir, "prerun", logic_alone_deck(header, netlist, vdd, prerun_edges,
                                                               prerun_stop, fit["band"], fit["code"]))
    time_s, (reference, feedback, clock) = measure.read_wrdata(
        tx_dir / "prerun_wave.txt", ["v(ref_clk)", "v(fb_clk)", "v(ck)"])
    # the supply ramp can leave a crossing ahead of the first reference edge
    reference_edges = measure.crossings(time_s, reference, vdd / 2)
    reference_edges = reference_edges[reference_edges > FIRST_EDGE_S]
    refrx_s = reference_edges[0] - (FIRST_EDGE_S + EDGE_S / 2)
    if not 0 < refrx_s < 100e-12:
        raise BenchError(f"receiver delay of {refrx_s * 1e12:.1f} ps is not a delay")
    feedback_edges = measure.crossings(time_s, feedback, vdd / 2)
    clock_edges = measure.crossings(time_s, clock, vdd / 2)
    late = clock_edges[clock_edges > REFERENCE_S]
    measured_hz = (late.size - 1) / (late[-1] - late[0])
    print(f"fit_refrx_ps = {refrx_s * 1e12:.2f}")
    print(f"fit_prerun_mhz = {measured_hz / 1e6:.2f}")
    sys.stdout.flush()

    # The DCO bench reads the ring over its first cycles, and the ring in the loop settles a
    # little slower, so the fit takes its offset from this longer run at the same code.
    fit["f_center"] += measured_hz - TARGET_HZ
    fit["code"] -= (measured_hz - TARGET_HZ) / fit["hz_per_lsb"]
    feedback_edges = feedback_edges * measured_hz / TARGET_HZ

    # settling run from the error that acquisition leaves
    # Acquisition counts to within 2.5 MHz and leaves the whole code nearest its count, so at worst
    # it leaves 2.5 MHz plus half an LSB. The logic holds the preset's whole code on the bank until
    # the loop runs, and the dither starts only then, so the preset is a whole code: the highest that
    # acquisition can leave.
    settle_dir = base / "settle"
    preset = acquisition_preset(fit["code"], fit["hz_per_lsb"])
    prepare(settle_dir, fit["band"], preset, gain)
    spice.write_deck(settle_dir, "settle", settle_deck(header, netlist, vdd, fit, tdc, preset,
                                                       refrx_s))
    settle_process = spice.start(settle_dir, "settle")

    # ten-cycle run with the reference placed in lock, at the corrected code
    write_preset(tx_dir, fit["band"], fit["code"], gain)
    late_feedback = feedback_edges[feedback_edges > FIRST_EDGE_S + REFERENCE_S]
    if late_feedback.size == 0:
        raise BenchError("the prerun holds no fb edge after its first reference cycle")
    anchor = late_feedback[0]
    cycle0 = anchor - tdc["lock_s"] - refrx_s - EDGE_S / 2
    edges = [cycle0 - REFERENCE_S, cycle0] + \
        [cycle0 + cycle * REFERENCE_S + STEP_TAU_C * tdc["tau_c_s"] for cycle in range(1, TX_CYCLES + 2)]
    edges = [edge for edge in edges if edge > 0.1e-9]
    tx_stop = cycle0 + (TX_CYCLES + 0.5) * REFERENCE_S
    core, meters = metered_core(CORE.read_text())
    (tx_dir / "pll_core_metered.sp").write_text(core)
    spice.write_deck(tx_dir, "tx10", tx10_deck(header, netlist, vdd, edges, tx_stop, fit["band"],
                                               fit["code"], tx_dir / "pll_core_metered.sp", meters))
    tx_process = spice.start(tx_dir, "tx10")

    settle_cpu = spice.wait(settle_process, settle_dir, "settle")
    tx_cpu = spice.wait(tx_process, tx_dir, "tx10")

    settle = judge_settle(settle_dir, vdd, tdc)
    print(f"settle_locked = {int(settle['locked'])}")
    print(f"settle_slips = {int(settle['slipped'])}")
    print(f"settle_cycles = {settle['settle_cycle']}")
    print(f"settle_limit_cycle_steps = {settle['limit_cycle_steps']}")
    (settle_dir / "settle_error_steps.txt").write_text(
        " ".join(str(int(value)) for value in settle["error_steps"]) + "\n")
    print(f"settle_final_code = {settle['final_code']:.3f}")
    print(f"settle_cpu_s = {settle_cpu:.1f}")

    tx = judge_tx10(tx_dir, vdd, tdc, cycle0, meters)
    tx_ok = tx["count_errors"] == 0 and tx["sign_ok"] and tx["gap_closed"]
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
    print(f"tx10_cpu_s = {tx_cpu + prerun_cpu:.1f}")
    print(f"loop_wall_s = {time.time() - wall:.0f}")
    print(f"locked = {int(settle['locked'] and tx_ok)}")
    sys.stdout.flush()

    # The model that signs the bandwidth, jitter, ramp and ratio rows runs the settling run's phase
    # step from the same acquisition error. Benches share no results, so its parameters come from
    # the model bench's own fits at this corner, which repeat that bench's DCO and TDC runs.
    cpu = spice.children_cpu()
    step_s = STEP_TAU_C * tdc["tau_c_s"]
    # The logic already acts on the fb edge of cycle 0, ahead of the step edge of cycle 1, so both
    # responses start at cycle 0 and the model takes the error measured there.
    transistors = settle["phase_s"][:AGREEMENT_CYCLES]
    if transistors.size < AGREEMENT_CYCLES or not np.all(np.isfinite(transistors)):
        raise BenchError(f"the settling run gave {transistors.size} paired cycles, "
                         f"{AGREEMENT_CYCLES} needed")
    print(f"settle_step_ps = {settle['phase_s'][1] * 1e12:.2f}")
    print(f"settle_step_target_ps = {step_s * 1e12:.2f}")
    print(f"settle_first_error_ps = {transistors[0] * 1e12:.2f}")
    sys.stdout.flush()
    signed = block_fits.fit_blocks(base / "agreement" / "fits", header, netlist)
    band = signed["band5"]
    lsb = block_fits.lsb_hz(signed["table"], band, TARGET_HZ)
    model_preset = {"band": band, "gain": model_bench.manual_gain(signed, band),
                    "code": acquisition_preset(block_fits.code_for(signed["table"], band, TARGET_HZ), lsb),
                    "phase_s": transistors[0]}
    print(f"agreement_model_band = {band}")
    print(f"agreement_model_preset = {model_preset['code']}")
    print(f"agreement_model_gain = {model_preset['gain']:.4f}")
    model = model_bench.phase_step_response(base / "agreement", model_bench.model_parameters(signed),
                                            model_preset, cycles=AGREEMENT_CYCLES)
    agreement = measure.agreement_share(transistors, model, step_s)
    np.savetxt(base / "agreement" / "phase_step.txt", np.column_stack([transistors, model]) * 1e12,
               header="settling run (ps)  model (ps), one row a reference cycle", fmt="%.3f")
    print(f"agreement_cpu_s = {spice.children_cpu() - cpu:.1f}")
    print(f"agreement_pct = {100 * agreement:.1f}")
    print(f"cpu_s = {spice.children_cpu():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, subprocess.CalledProcessError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
