#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from model import noise  # noqa: E402

LABELS = {
    "dco": "DCO",
    "tdc_q": "TDC quantisation",
    "tdc_noise": "TDC noise",
    "refrx": "receiver noise",
    "dither": "dither",
    "reference": "reference floor",
    "total": "total",
    "total_fallback": "total, fallback",
}


def single_sideband_dbc(spectrum):
    """One-sided S_phi in rad^2/Hz as L(f) in dBc/Hz."""
    return 10 * np.log10(np.maximum(np.asarray(spectrum) / 2, 1e-30))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("psd", help="noise_psd.txt written by the model bench")
    parser.add_argument("output")
    parser.add_argument("--title", default="output phase noise by source, model estimate")
    args = parser.parse_args()

    spectra = noise.read_spectra(args.psd)
    frequency = spectra.pop("frequency_hz")
    missing = [name for name in LABELS if name not in spectra]
    if missing:
        raise SystemExit(f"{args.psd} lacks {', '.join(missing)}")

    figure, axes = plt.subplots(figsize=(6.4, 4.2))
    styles = {"total": dict(color="black", lw=2), "total_fallback": dict(color="black", ls="--")}
    for name, label in LABELS.items():
        axes.semilogx(frequency, single_sideband_dbc(spectra[name]), label=label,
                      **styles.get(name, {}))
    axes.axvspan(*noise.BAND_HZ, color="0.93", zorder=0, label="1 to 100 MHz")
    axes.set_xlim(frequency[0], frequency[-1])
    axes.set_ylim(-170, -70)
    axes.set_xlabel("offset from 5.0 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(args.title, fontsize=10)
    axes.grid(True, lw=0.3)
    axes.legend(fontsize=7, loc="lower left", ncol=2)
    figure.text(0.99, 0.01, "doc/plots/plot_noise.py", fontsize=6, ha="right", va="bottom",
                color="0.5")
    figure.tight_layout()
    figure.savefig(args.output, dpi=80)


if __name__ == "__main__":
    main()
