import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = {"tt": "tt, 0.70 V, 25 C", "ss_hot": "ss, 0.665 V, 100 C", "ff_cold": "ff, 0.735 V, 0 C"}


def plot(data, path):
    """Tuning curves of the fitted band model with the measured codes marked."""
    figure, axes = plt.subplots(figsize=(6.4, 3.8), dpi=110)
    axes.plot(data["bands"], data["fine0_ghz"], color="tab:blue", linewidth=1, label="fine 0 (fit)")
    axes.plot(data["bands"], data["fine62_ghz"], color="tab:red", linewidth=1, label="fine 62 (fit)")
    for colour, fine_code in (("tab:blue", 0), ("tab:red", 62)):
        points = [(band, ghz) for band, fine, ghz in data["measured"] if fine == fine_code]
        if points:
            bands, ghz = zip(*points)
            axes.plot(bands, ghz, "o", markersize=3.5, color=colour, fillstyle="none")
    others = [(band, ghz) for band, fine, ghz in data["measured"] if fine not in (0, 62)]
    if others:
        bands, ghz = zip(*others)
        axes.plot(bands, ghz, "x", markersize=4, color="black", label="other measured codes")
    axes.axhspan(4.0, 6.0, color="0.9", zorder=0, label="4.0-6.0 GHz")
    axes.set_xlabel("band code")
    axes.set_ylabel("frequency, GHz")
    corner = CORNERS.get(data["corner"], data["corner"])
    axes.set_title(f"DCO tuning, {corner}, transistor runs (circles measured)", fontsize=9)
    axes.set_xlim(0, len(data["bands"]) - 1)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="upper left")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="doc plot of the DCO tuning curves from a dco bench run")
    parser.add_argument("data", help="dco_tuning.json written by the dco bench")
    parser.add_argument("--out", default=str(Path(__file__).resolve().parent / "dco_tuning.png"))
    args = parser.parse_args()
    data = json.loads(Path(args.data).read_text())
    plot(data, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
