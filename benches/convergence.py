#!/usr/bin/env python3
"""Time-step study of the TDC decks: the bench settings against half the step and a tighter chgtol."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import measure, spice, tdc_bench  # noqa: E402

# a point just past the middle boundary of the tdc bench's sweep and one in mid-bin
POINT_OFFSETS = (1, 8)
SETTINGS = {
    "reference": (tdc_bench.STEP_S, tdc_bench.CHGTOL),
    "half_step": (tdc_bench.STEP_S / 2, tdc_bench.CHGTOL),
    "tight_chgtol": (tdc_bench.STEP_S, tdc_bench.CHGTOL / 10),
}


def study_points(delays):
    offsets = tdc_bench.sweep_offsets(delays)
    middle = len(offsets) // 2
    return [float(offsets[middle + shift]) for shift in POINT_OFFSETS]


def gap(result):
    edges = result["edges"]
    if edges["amp_a"] is None or edges["amp_b"] is None:
        return None
    return edges["amp_b"] - edges["amp_a"]


def differences(results, reference="reference"):
    """Largest residue, gap and code differences of each setting against the reference run."""
    figures = {}
    for key, runs in results.items():
        if key == reference:
            continue
        pairs = list(zip(runs, results[reference]))
        if len(pairs) != len(results[reference]) or not pairs:
            raise tdc_bench.BenchError(f"{key} gave {len(runs)} conversions for {len(results[reference])}")
        values = [(tdc_bench.residue(new), tdc_bench.residue(old), gap(new), gap(old)) for new, old in pairs]
        if any(value is None for row in values for value in row):
            raise tdc_bench.BenchError(f"a run ({key}) lost a residue or amplifier edge")
        figures[f"{key}_residue_delta_ps"] = max(abs(a - b) for a, b, _, _ in values) * 1e12
        figures[f"{key}_gap_delta_ps"] = max(abs(c - d) for _, _, c, d in values) * 1e12
        figures[f"{key}_code_delta"] = max(abs(tdc_bench.code(new) - tdc_bench.code(old)) for new, old in pairs)
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--header", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    header, netlist = str(Path(args.header).resolve()), str(Path(args.netlist).resolve())
    folder = spice.prepare(Path(args.out).resolve())

    delays, cpu = tdc_bench.line_delays(folder / "tau", header, netlist)
    points = study_points(delays)
    plans = {}
    for key, (step, chgtol) in SETTINGS.items():
        sub = spice.prepare(folder / key)
        plans[key] = (sub, tdc_bench.write_transient(sub, "tdc_convert", header, netlist, points, 1, step,
                                                      chgtol))
    used = spice.run_all([(plans[key][0], "tdc_convert") for key in plans], width=spice.RUN_WIDTH)
    results = {key: tdc_bench.read_transient(sub, "tdc_convert", header, plan)
               for key, (sub, plan) in plans.items()}
    for key, run_cpu in zip(plans, used):
        print(f"{key}_cpu_s = {run_cpu + plans[key][1]['cpu']:.1f}")
    for index, point in enumerate(points):
        print(f"point{index}_offset_ps = {point * 1e12:.3f}")
        for key in plans:
            item = results[key][index]
            print(f"point{index}_{key}_code = {tdc_bench.code(item)}")
            print(f"point{index}_{key}_residue_ps = {tdc_bench.residue(item) * 1e12:.3f}")
            print(f"point{index}_{key}_gap_ps = {gap(item) * 1e12:.2f}")
    for key, value in differences(results).items():
        print(f"{key} = {value:.3f}" if isinstance(value, float) else f"{key} = {value}")
    print(f"cpu_s = {cpu + sum(used) + sum(plan['cpu'] for _, plan in plans.values()):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.BenchError, measure.MeasureError) as error:
        sys.exit(f"convergence study failed: {error}")
