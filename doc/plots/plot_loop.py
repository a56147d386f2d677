#!/usr/bin/env python3
"""Lock transient of a loop bench run: TDC error and phase error per reference cycle."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from benches import measure  # noqa: E402


def phase_per_cycle(wave, names, vdd):
    time, (reference, feedback) = measure.read_wrdata(wave, names)
    # the supply ramp can leave a crossing ahead of the first reference edge
    reference_edges = measure.crossings(time, reference, vdd / 2)
    reference_edges = reference_edges[reference_edges > 0.5e-9]
    feedback_edges = measure.crossings(time, feedback, vdd / 2)
    return measure.pair_edges(reference_edges, feedback_edges, 2e-9)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="loop bench folder of one corner (holds settle/ and tx10/)")
    parser.add_argument("output")
    parser.add_argument("--vdd", type=float, default=0.7)
    parser.add_argument("--title", default="")
    args = parser.parse_args()
    run = Path(args.run)

    settle_log = measure.read_ctrl_log(run / "settle" / "ctrl_log.txt")
    settle_phase = phase_per_cycle(run / "settle" / "settle_wave.txt", ["v(ref_clk)", "v(fb_clk)"],
                                   args.vdd)
    tx_phase = phase_per_cycle(run / "tx10" / "tx10_wave.txt", ["v(xcore.ref_clk)", "v(xcore.fb_clk)"],
                               args.vdd)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=False)
    top.plot(np.arange(settle_log["error"].size), settle_log["error"], "o-", ms=3, label="D (fine steps)")
    top.axhspan(-6, 6, color="0.9", label="lock window")
    top.set_ylabel("TDC error D")
    top.set_title(args.title or "settling run")
    top.legend(loc="upper right", fontsize=8)
    bottom.plot(np.arange(settle_phase.size), settle_phase * 1e12, "o-", ms=3, label="settling run")
    bottom.plot(np.arange(tx_phase.size), tx_phase * 1e12, "s-", ms=3, label="ten-cycle run")
    bottom.set_xlabel("reference cycle")
    bottom.set_ylabel("fb - ref_clk (ps)")
    bottom.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(args.output, dpi=90)


if __name__ == "__main__":
    main()
