"""Figures for the documentation, one function a plot: python3 -m drupa4.plots [name ...]."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from drupa4 import channel  # noqa: E402

PLOTS = Path(__file__).resolve().parents[1] / "doc" / "plots"


def channel_loss(path=PLOTS / "channel_loss.png"):
    """Differential insertion loss of both routes from an ngspice ac of the channel models, 50 ohm ends."""
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for route in channel.ROUTES:
        freq, response = channel.ac_response(route, 10e6, 4e9, 100, sweep="dec")
        axes.semilogx(freq, -20 * np.log10(np.abs(response)), label=f"{route} route")
    axes.axvline(1e9, color="grey", linewidth=0.8, linestyle=":")
    axes.set_xlim(10e6, 4e9)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("differential insertion loss (dB)")
    axes.set_title("Channel models, ngspice ac with 50 ohm at each end", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend()
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)
    return path


FIGURES = {"channel": channel_loss}


def main(names):
    unknown = [name for name in names if name not in FIGURES]
    if unknown:
        print(f"unknown plot {', '.join(unknown)}; choose from {', '.join(FIGURES)}", file=sys.stderr)
        return 2
    for name in names or FIGURES:
        print(FIGURES[name]())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
