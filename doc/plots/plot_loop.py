#!/usr/bin/env python3
"""Lock transients of a loop bench run: the settling run against the signed model, and the
ten-cycle run, by reference cycle."""

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

KEYS = ("step_cycle", "check_cycle", "window_steps", "step_ps", "fine_step_ps", "settle_error_steps",
        "settle_error_first_cycle", "settle_phase_ps", "model_phase_ps", "tx10_phase_ps",
        "tx10_error_steps", "tx10_error_first_cycle")


def read_response(run):
    path = Path(run) / "lock_response.json"
    try:
        response = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise SystemExit(f"{path}: {error}")
    missing = [key for key in KEYS if key not in response]
    if missing:
        raise SystemExit(f"{path}: missing {missing}")
    if len(response["settle_phase_ps"]) != len(response["model_phase_ps"]):
        raise SystemExit(f"{path}: the settling run and the model differ in length")
    return response


def cycles(first, values):
    return np.arange(first, first + len(values))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="loop bench folder of one corner (holds lock_response.json)")
    parser.add_argument("output")
    parser.add_argument("--title", default="")
    args = parser.parse_args()
    response = read_response(args.run)
    window = response["window_steps"]

    figure, (agreement, errors, tx10) = plt.subplots(3, 1, figsize=(6.4, 7.2))

    # SETTLING RUN AGAINST THE MODEL
    settle = response["settle_phase_ps"]
    agreement.plot(cycles(0, settle), settle, "o-", ms=3,
                   label="settling run (TDC on transistors, fitted DCO)")
    agreement.plot(cycles(0, settle), response["model_phase_ps"], "s--", ms=3,
                   label="signed model, same start")
    agreement.axhline(0, color="0.6", lw=0.8)
    agreement.set_ylabel("fb - ref less lock (ps)")
    agreement.set_title(args.title or "phase step of 2 tau_c")
    agreement.legend(loc="upper right", fontsize=8)

    # TDC ERROR
    errors.axhspan(-window, window, color="0.9", label=f"lock window ±{window}")
    errors.plot(cycles(response["settle_error_first_cycle"], response["settle_error_steps"]),
                response["settle_error_steps"], "o-", ms=3, label="settling run")
    model_steps = np.asarray(response["model_phase_ps"]) / response["fine_step_ps"]
    errors.plot(cycles(0, model_steps), model_steps, "--", color="0.3", lw=1,
                label="signed model, phase over step")
    errors.plot(cycles(response["tx10_error_first_cycle"], response["tx10_error_steps"]),
                response["tx10_error_steps"], "s-", ms=3, label="ten-cycle run")
    errors.set_ylabel("TDC error D (steps)")
    errors.legend(loc="upper right", fontsize=8)

    # TEN-CYCLE RUN
    tx10_phase = response["tx10_phase_ps"]
    tx10.plot(cycles(0, tx10_phase), tx10_phase, "s-", ms=3, color="C1",
              label="ten-cycle run, every block on transistors")
    tx10.axvline(response["step_cycle"], color="0.6", lw=0.8, ls=":")
    tx10.axvline(response["check_cycle"], color="0.6", lw=0.8, ls="--", label="gap check")
    tx10.axhline(0, color="0.6", lw=0.8)
    tx10.set_xlabel("reference cycle")
    tx10.set_ylabel("fb - ref less lock (ps)")
    tx10.legend(loc="lower right", fontsize=8)

    figure.tight_layout()
    figure.savefig(args.output, dpi=80)


if __name__ == "__main__":
    sys.exit(main())
