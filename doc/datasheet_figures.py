#!/usr/bin/env python3
"""RST tables of a sign-off run's bench figures by corner, for the datasheet."""

import argparse
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^([A-Za-z_]\w*) = ([-+0-9.eE]+)\s*$")
CORNERS = ("tt", "ss_hot", "ff_cold")

TABLES = {
    "loop": [
        ("fit_band", "Band for 5.0 GHz (DCO fit)"),
        ("fit_lsb_mhz", "Fine LSB (DCO fit), MHz"),
        ("fit_tau_c_ps", "Coarse buffer delay τc, ps"),
        ("fit_tdc_step_ps", "TDC step from the code-against-delay fit, ps"),
        ("fit_gain", "Loop gain G_b"),
        ("settle_locked", "Settling run locked (1 yes)"),
        ("settle_slips", "Settling run slips"),
        ("settle_cycles", "Last cycle outside the ±6 window"),
        ("settle_limit_cycle_steps", "Peak-to-peak D over the last 10 cycles, steps"),
        ("tx10_count_errors", "Ten-cycle run: miscounted cycles"),
        ("tx10_sign_ok", "Ten-cycle run: word moves with the right sign (1 yes)"),
        ("tx10_gap_closed", "Ten-cycle run: gap closed by cycle 6 (1 yes)"),
        ("tx10_analog_power_mw", "Analog power at 5.0 GHz (ten-cycle run, no logic), mW"),
        ("logic_power_mw", "Logic power, synthesised at the typical library, 250 MHz, activity 0.1, mW (tt only)"),
        ("power_mw", "Power at 5.0 GHz, analog and logic, mW (tt only)"),
        ("settle_step_ps", "Settling run: phase error on the step edge, ps"),
        ("agreement_pct", "Model against the settling run, % of the step"),
    ],
    "model": [
        ("fit_band_5ghz", "Band for 5.0 GHz (fit)"),
        ("fit_fine_lsb_mhz", "Fine LSB at 5.0 GHz (fit), MHz"),
        ("fit_error_lsb", "Largest error of the DCO fit over its reads, LSB"),
        ("read_step_min_lsb", "Smallest band step over the bands read on transistors, LSB"),
        ("read_step_max_lsb", "Largest band step over the bands read on transistors, LSB"),
        ("read_carry_spread_lsb", "Widest spread between the steps of one carry level, LSB"),
        ("fit_dco_period_ppm_per_c", "DCO period against temperature, ppm/°C"),
        ("fit_tau_c_ps", "τc at the corner, ps"),
        ("cold_locked", "Cold start locked with noise at the jitter limit (1 yes)"),
        ("fallback_locked", "Fallback locked (1 yes)"),
        ("bandwidth_mhz", "Bandwidth, MHz"),
        ("peaking_db", "Peaking, dB"),
        ("bandwidth_fallback_mhz", "Fallback bandwidth, MHz"),
        ("ratio_settle_ns", "Worst one-step ratio change to 1 MHz, ns"),
        ("ratio_slips", "Slips over the ratio steps"),
        ("ramp_lock_drops", "Lock-flag drops over the ramps"),
        ("ramp_phase_error_ps", "Largest phase error over the ramps, ps"),
        ("ramp_phase_every_ratio_ps", "Largest phase error over the ramps at every ratio, ps"),
        ("ramp_lock_drops_every_ratio", "Lock-flag drops over the ramps at every ratio"),
        ("capture_range_mhz", "Capture range, MHz"),
        ("preset_range_mhz", "Largest manual preset that locks with no slip, MHz"),
        ("hold_dither_error_lsb", "Dither error over a 10,000-cycle hold at a 4 MHz LSB, LSB"),
    ],
    "noise": [
        ("dco_l_1mhz_dbc", "DCO phase noise at 1 MHz, free running, dBc/Hz"),
        ("isf_rms", "DCO impulse sensitivity, rms"),
        ("jitter_dco_ps", "Jitter from the DCO, ps"),
        ("jitter_dither_ps", "Jitter from the dither, ps"),
        ("jitter_tdc_q_ps", "Jitter from TDC quantisation, ps"),
        ("jitter_tdc_noise_ps", "Jitter from TDC noise, ps"),
        ("jitter_refrx_ps", "Jitter from receiver noise, ps"),
        ("jitter_reference_ps", "Jitter from the reference, ps"),
        ("jitter_random_ps", "Random jitter, all sources, ps"),
        ("limit_cycle_ps", "Limit cycle of the noiseless model, ps"),
        ("jitter_ps", "Jitter, amplifier mode (estimate), ps"),
        ("jitter_tdc_q_fallback_ps", "Fallback: jitter from TDC quantisation, ps"),
        ("limit_cycle_fallback_ps", "Fallback: limit cycle, ps"),
        ("jitter_fallback_ps", "Jitter, fallback mode (estimate), ps"),
        ("spur_dbc", "Largest limit-cycle line, amplifier mode, dBc"),
        ("spur_mhz", "Offset of that line, MHz"),
        ("noise_cpu_s", "CPU of the noise source runs, s"),
    ],
}
# a table's name is its bench, or another name mapped to its bench here
TABLE_BENCH = {"noise": "model"}
CPU_BENCHES = ("dco", "tdc", "refrx", "model", "loop", "logic")
# bench, figure and label of each part; a figure pair is the first less the second
CPU_PARTS = (
    ("dco", "cpu_s", "dco: the whole bench"),
    ("tdc", "tdc_cpu_s", "tdc: tau_c, arbiter decks and the 35-point sweep"),
    ("tdc", ("cpu_s", "tdc_cpu_s"), "tdc: amplifier, nominal and seeds 1 to 8"),
    ("refrx", "cpu_s", "refrx: the whole bench"),
    ("model", "fit_dco_cpu_s", "model: DCO fits and band reads"),
    ("model", "fit_tdc_sweep_cpu_s", "model: TDC sweep and tau_c"),
    ("model", "noise_cpu_s", "model: noise sources"),
    ("model", "model_cpu_s", "model: model runs"),
    ("loop", "fit_cpu_s", "loop: fits, and the logic synthesis at tt"),
    ("loop", "settle_cpu_s", "loop: settling run"),
    ("loop", "tx10_cpu_s", "loop: ten-cycle run and its prerun"),
    ("loop", "agreement_cpu_s", "loop: agreement, with the model bench's fits at the corner"),
    ("logic", "cpu_s", "logic: the whole bench"),
)


def read_figures(path):
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match[1]] = float(match[2])
    return figures


def part(figures, name):
    """A figure, or the difference of a pair of figures; None when one is missing."""
    if isinstance(name, tuple):
        first, second = (figures.get(item) for item in name)
        return None if first is None or second is None else first - second
    return figures.get(name)


def fault_runs(spec):
    """cpu_s of each planted-fault rerun beside a spec folder, by fault and bench/corner."""
    runs = {}
    for log in sorted(spec.parent.glob("faults/*/run/spec/*/*/command.log")):
        fault = log.parents[4].name
        runs.setdefault(fault, {})[f"{log.parent.parent.name}/{log.parent.name}"] = \
            read_figures(log).get("cpu_s")
    return runs


def number(value):
    if value is None:
        return "not printed"
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.3g}" if abs(value) < 100 else f"{value:.0f}"


def rst(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="spec folder of a sign-off run (holds BENCH/CORNER/command.log)")
    args = parser.parse_args()
    spec = Path(args.run)
    logs = {}
    for log in spec.glob("*/*/command.log"):
        logs[(log.parent.parent.name, log.parent.name)] = read_figures(log)
    if not logs:
        sys.exit(f"{spec}: no command.log found")

    for bench, wanted in TABLES.items():
        source = TABLE_BENCH.get(bench, bench)
        rows = [[label] + [number(logs.get((source, corner), {}).get(name)) for corner in CORNERS]
                for name, label in wanted]
        print(f"{bench}:\n\n" + rst(["Figure", *CORNERS], rows) + "\n")

    corners = sorted({corner for _, corner in logs},
                     key=lambda name: (CORNERS.index(name) if name in CORNERS else len(CORNERS), name))
    rows = []
    for bench in CPU_BENCHES:
        cells = [number(logs.get((bench, corner), {}).get("cpu_s")) if (bench, corner) in logs else ""
                 for corner in corners]
        rows.append([bench] + cells)
    total = sum(figures.get("cpu_s", 0.0) for figures in logs.values())
    print("cpu:\n\n" + rst(["Bench", *corners], rows) + f"\n\ntotal cpu_s = {total:.0f}\n")

    rows = [[label] + [number(part(logs[(bench, corner)], name)) if (bench, corner) in logs else ""
                       for corner in corners]
            for bench, name, label in CPU_PARTS]
    print("cpu by part:\n\n" + rst(["Part", *corners], rows) + "\n")

    faults = fault_runs(spec)
    rows = []
    for fault, runs in faults.items():
        missing = [run for run, value in runs.items() if value is None]
        if missing:
            sys.exit(f"fault {fault}: no cpu_s in {', '.join(missing)}")
        rows.append([fault, ", ".join(f"{run} {number(value)}" for run, value in runs.items()),
                     number(sum(runs.values()))])
    fault_total = sum(sum(runs.values()) for runs in faults.values())
    print("fault reruns:\n\n" + rst(["Fault", "Runs, cpu_s", "Total"], rows)
          + f"\n\nfault cpu_s = {fault_total:.0f}\nbenches and faults cpu_s = {total + fault_total:.0f}")


if __name__ == "__main__":
    main()
