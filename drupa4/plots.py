"""Figures for the documentation, one function a plot: python3 -m drupa4.plots [name ...]."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from drupa4 import channel, eye, lane  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
PLOTS = ROOT / "doc" / "plots"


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


def eye_long(folder=ROOT / "build" / "lane" / "tt", path=PLOTS / "eye_long_tt.png"):
    """CTLE output of a lane run folded on the window centres of the compared symbols."""
    folder = Path(folder)
    record = lane.read_record(folder / "run.json")
    waves = lane.read_waveforms(folder / "lane.dat")
    plan = lane.Plan(clock_delay=record["clock_delay"])
    vdd = float(np.mean(waves["vdd"]))
    time = waves["time"]
    differential = waves["ctlep"] - waves["ctlen"]
    centres = eye.window_centres(time, waves["ck"], waves["ckb"], vdd / 2)
    opening = eye.measure(time, differential, centres, plan.symbols, plan.preamble, plan.compared)

    span = np.linspace(-1.0, 1.0, 201)
    figure, axes = plt.subplots(figsize=(5, 3.6), dpi=80)
    for centre in opening.centres:
        axes.plot(span, 1e3 * np.interp(centre + span * 500e-12, time, differential),
                  color="tab:blue", linewidth=0.5, antialiased=False)
    axes.axvline(0.0, color="grey", linewidth=0.8, linestyle=":")
    axes.set_xlim(-1.0, 1.0)
    axes.set_xlabel("time from the window centre at the CK pin (UI)")
    axes.set_ylabel("CTLE output, differential (mV)")
    blocks = "schematic, stand-ins: " + ", ".join(record["standins"]) if record["standins"] else "schematic"
    axes.set_title(f"Long channel, {record['corner']}, CTLE code {record['ctle_code']}, "
                   f"{plan.compared} symbols\nlane run {record['run']}, {blocks}", fontsize=8)
    axes.text(0.02, 0.02, f"worst eye {1e3 * opening.height:.0f} mV, {opening.width:.2f} UI",
              transform=axes.transAxes, fontsize=8)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)
    return path


FIGURES = {"channel": channel_loss, "eye": eye_long}


def main(arguments):
    if arguments[:1] == ["eye"] and len(arguments) == 2:
        print(eye_long(arguments[1]))
        return 0
    unknown = [name for name in arguments if name not in FIGURES]
    if unknown:
        print(f"unknown plot {', '.join(unknown)}; choose from {', '.join(FIGURES)}", file=sys.stderr)
        return 2
    for name in arguments or FIGURES:
        print(FIGURES[name]())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
