"""Figures for the documentation, one function a plot: python3 -m drupa4.plots [name ...].

python3 -m drupa4.plots eye FOLDER draws a lane run, and
python3 -m drupa4.plots model BLOCKS [ROUTE [DELAY_PS]] the model on one corner's block measurements, and
python3 -m drupa4.plots training FOLDER [PNG] one route's training run of the model bench, and
python3 -m drupa4.plots aperture [--out PNG] SOURCE ... hs(t) of labelled runs of python3 -m drupa4.aperture.
"""

import json
import shlex
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from drupa4 import blocks, channel, eye, lane, logic  # noqa: E402
from drupa4.model import corner, frontend, inputs, latch, link, statistics  # noqa: E402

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
    if "ck_o" in waves:
        centres = eye.steered_centres(time, waves["ck_e"], waves["ck_o"], vdd / 2)
    else:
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


def _model_title(axes, result, what):
    source = textwrap.fill(textwrap.shorten(f"model on {result.source}", 160, placeholder=" ..."), 80)
    axes.set_title(f"{what}, {result.route} channel, {result.corner}, CTLE code {result.choice.code}, "
                   f"delay {1e12 * result.choice.delay:.0f} ps\n{source}", fontsize=6)


def model_pulse(result, blocks, path):
    """CTLE-output pulse of an outer symbol and its slicer-referred fold through hs(t), with the cursors."""
    levels = result.levels
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=80)
    time, output = link.pulse_response(blocks.freq, blocks.channels[result.route], blocks.ctle[result.choice.code])
    axes.plot(1e9 * time, 1e3 * output * levels[-1], linewidth=0.8, label="CTLE output")
    edges = result.edges
    centres = edges + link.UNIT_INTERVAL / 2
    folded = result.folded[result.choice.code] * levels[-1]
    axes.plot(1e9 * centres, 1e3 * folded, label="through hs(t), against the window centre")
    cursors, main = latch.ideal_sampler(edges, result.folded[result.choice.code], result.choice.delay)
    moments = result.choice.delay + link.UNIT_INTERVAL * (np.arange(cursors.size) - main)
    axes.plot(1e9 * moments, 1e3 * cursors * levels[-1], "o", markersize=3, label="cursors")
    axes.set_xlim(1e9 * (result.choice.delay - 3 * link.UNIT_INTERVAL),
                  1e9 * (result.choice.delay + 8 * link.UNIT_INTERVAL))
    axes.set_xlabel("time from the launch of the symbol (ns)")
    axes.set_ylabel("slicer input, outer symbol (mV)")
    _model_title(axes, result, "Pulse")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    return path


def model_eye(result, path, points=31, voltages=161):
    """Statistical eye: log10 of the bit error rate with the threshold at each delay and voltage."""
    delays = result.choice.delay + link.UNIT_INTERVAL * np.linspace(-0.5, 0.5, points)
    top = 1.2 * result.cursors[result.main] * result.levels[-1]
    grid = np.linspace(-top, top, voltages)
    rates = np.empty((voltages, points))
    for column, delay in enumerate(delays):
        cursors, main, slopes = corner.sampling(result.edges, result.folded[result.choice.code], delay)
        above, below = statistics.level_tails(grid, cursors, main, slopes, result.levels, result.noise,
                                              result.jitter, resolution=100e-6)
        means = result.levels * cursors[main]
        eye = np.clip(np.searchsorted(means, grid) - 1, 0, 2)
        lower, upper = eye, eye + 1
        log_rate = np.logaddexp(above[lower, np.arange(voltages)], below[upper, np.arange(voltages)])
        rates[:, column] = (log_rate + np.log(1 / 8)) / np.log(10)

    figure, axes = plt.subplots(figsize=(5, 3.8), dpi=80)
    image = axes.contourf(1e12 * (delays - result.choice.delay), 1e3 * grid, np.clip(rates, -20, 0),
                          levels=np.arange(-20, 1, 2), cmap="viridis")
    axes.contour(1e12 * (delays - result.choice.delay), 1e3 * grid, rates, levels=[-12], colors="white",
                 linewidths=0.8)
    figure.colorbar(image, label="log10 BER")
    axes.set_xlabel("clock delay from the applied one (ps)")
    axes.set_ylabel("threshold at the slicer input (mV)")
    _model_title(axes, result, f"Statistical eye, {1e3 * result.noise:g} mV rms, {1e12 * result.jitter:g} ps rms")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    return path


def model_bathtub(result, path, points=61):
    """log10 BER of each threshold, centred in its eye, against the clock delay."""
    delays = result.choice.delay + link.UNIT_INTERVAL * np.linspace(-0.5, 0.5, points)
    curves = []
    for delay in delays:
        cursors, main, slopes = corner.sampling(result.edges, result.folded[result.choice.code], delay)
        rates, _ = statistics.log_error_rates(cursors, main, slopes, result.levels, result.noise, result.jitter,
                                          resolution=50e-6)
        curves.append(rates)
    curves = np.array(curves)
    figure, axes = plt.subplots(figsize=(5, 3.6), dpi=80)
    for index, name in enumerate(("hi", "mid", "lo")):
        axes.plot(1e12 * (delays - result.choice.delay), np.maximum(curves[:, index], -30), label=f"{name} threshold")
    axes.axhline(-12, color="grey", linewidth=0.8, linestyle=":")
    axes.set_ylim(-30, 0)
    axes.set_xlabel("clock delay from the applied one (ps)")
    axes.set_ylabel("log10 BER")
    _model_title(axes, result, "Bathtub")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    return path


def model(blocks=ROOT / "build" / "blocks" / "tt.json", route="long", delay=None):
    """Pulse, statistical eye and bathtub of the model at one corner."""
    blocks = inputs.read(blocks)
    result = corner.evaluate(blocks, route, delay)
    PLOTS.mkdir(parents=True, exist_ok=True)
    stem = f"{result.route}_{result.corner}"
    return [model_pulse(result, blocks, PLOTS / f"model_pulse_{stem}.png"),
            model_eye(result, PLOTS / f"model_eye_{stem}.png"),
            model_bathtub(result, PLOTS / f"model_bathtub_{stem}.png")]


def training(folder=ROOT / "build" / "model_bench" / "tt" / "long", path=None):
    """Codes, levels, threshold errors and CTLE code of one training run of rx_ctrl against word clocks.

    The plot goes beside the run's folder unless path is given.
    """
    folder = Path(folder)
    trace = logic.read_trace(folder / "trace.json")
    parameters = frontend.read(folder / "parameters.json")
    errors = logic.threshold_errors(trace, parameters)
    settled = logic.trained_settling(trace, parameters)
    words = np.arange(trace.words)

    figure, axes = plt.subplots(4, 1, figsize=(7, 7.5), dpi=80, sharex=True,
                                gridspec_kw={"height_ratios": [3, 2, 2, 1]})
    for channel, name in enumerate(frontend.CHANNELS):
        axes[0].step(words, trace.codes[:, channel], where="post", linewidth=0.7, label=name)
    axes[0].set_ylabel("DAC code")
    axes[0].legend(fontsize=6, ncol=4)

    lsb = 1e3 * parameters.lsb
    axes[1].step(words, lsb * trace.top, where="post", linewidth=0.8, label="Lt")
    axes[1].step(words, -lsb * trace.bottom, where="post", linewidth=0.8, label="-Lb")
    axes[1].set_ylabel("level (mV, code x LSB)")
    axes[1].legend(fontsize=6)

    names = [f"{slicer}_{phase}" for phase in "eo" for slicer in ("hi", "mid", "lo")]
    for column, name in enumerate(names):
        axes[2].plot(words, np.clip(1e3 * errors[:, column], -40, 40), linewidth=0.6, label=name)
    for bound in (-1e3 * logic.TOLERANCE, 1e3 * logic.TOLERANCE):
        axes[2].axhline(bound, color="grey", linewidth=0.8, linestyle=":")
    if settled.settled:
        axes[2].axvline(settled.words, color="black", linewidth=0.8, linestyle="--")
    axes[2].set_ylim(-40, 40)
    axes[2].set_ylabel("threshold error (mV)")
    axes[2].legend(fontsize=6, ncol=3)

    axes[3].step(words, trace.ctle, where="post", linewidth=0.8, color="black")
    for state, name in enumerate(logic.STATES):
        inside = np.nonzero(trace.state == state)[0]
        if inside.size:
            axes[3].text(inside[0], 15 - 4 * (state % 3), name, fontsize=6, va="top")
    axes[3].set_ylim(-1, 16)
    axes[3].set_ylabel("CTLE code")
    axes[3].set_xlabel("word clocks from the start bit")

    source = textwrap.shorten(f"model front end on {parameters.source}", 110, placeholder=" ...")
    axes[0].set_title(f"rx_ctrl in Icarus, {trace.route} channel, {trace.corner}, settled after "
                      f"{settled.words} word clocks within {1e3 * settled.error:.1f} mV\n{source}", fontsize=7)
    for each in axes:
        each.grid(True, linewidth=0.3)
    figure.tight_layout()
    path = folder.parent / f"training_{trace.route}_{trace.corner}.png" if path is None else Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)
    return path


CURVE_KEYS = ("label", "corner", "command", "commit", "offset_s", "hs_per_s", "converged", "bounded", "floor_per_s",
              "window_s")
CORNER_COLOURS = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}
LABEL_STYLES = ("--", "-", ":", "-.")


def older_curve(curve):
    """A curve saved before the searches ran in both signs: no cell is bounded and there is no floor."""
    if not isinstance(curve, dict) or "bounded" in curve or "floor_per_s" in curve or "hs_per_s" not in curve:
        return curve
    return dict(curve, label=f"{curve.get('label')} (one-sign search)", bounded=[False] * len(curve["hs_per_s"]),
                floor_per_s=None)


def aperture_curves(sources):
    """Curves from LABEL=FILE pairs, FILE an hs.json of python3 -m drupa4.aperture or, as LABEL@COMMIT=FILE, a block
    record of the model or lane bench, or from files this plot wrote.

    Each curve is checked as the bench's figures are, and a label and corner may appear once.
    """
    curves = []
    for source in sources:
        label, equals, name = str(source).rpartition("=")
        try:
            found = json.loads(Path(name).read_text())
        except (OSError, ValueError) as fault:
            raise blocks.BlockError(f"cannot read {name}: {fault}") from None
        if not isinstance(found, dict):
            raise blocks.BlockError(f"{name} is not a JSON object")
        label, _, revision = label.partition("@")
        if "curves" in found:
            if equals:
                raise blocks.BlockError(f"{name} holds labelled curves already; give it without a label")
            taken = [older_curve(curve) for curve in found["curves"]]
        elif equals and label and "aperture" in found:
            source = found.get("source") if isinstance(found.get("source"), dict) else {}
            if not revision or "command" not in source or "corner" not in found:
                raise blocks.BlockError(f"{source}: a block record needs its command, its corner and LABEL@COMMIT")
            taken = [dict(found["aperture"], label=label, corner=found["corner"], command=source["command"],
                          commit=revision)]
        elif equals and label:
            taken = [dict(found, label=label)]
        else:
            raise blocks.BlockError(f"{source}: a bench result needs a label, as LABEL=FILE")
        for curve in taken:
            missing = [key for key in CURVE_KEYS if not isinstance(curve, dict) or key not in curve]
            if missing:
                raise blocks.BlockError(f"{name}: a curve lacks {', '.join(missing)}")
            record = {"aperture": {key: curve[key] for key in CURVE_KEYS[4:]}}
            if curve["floor_per_s"] is None and not any(curve["bounded"]):
                # no cell is bounded, so the floor enters no figure
                record["aperture"]["floor_per_s"] = 1.0
            figures = blocks.record_window_figures(record)
            curves.append(dict({key: curve[key] for key in CURVE_KEYS}, integral=figures["hs_integral"],
                               outside=figures["hs_outside"], points=figures["hs_points"],
                               bounded_count=figures["hs_no_flip"]))
    keys = [(curve["label"], curve["corner"]) for curve in curves]
    if not curves or len(set(keys)) != len(keys):
        raise blocks.BlockError("give at least one curve, and each label and corner once")
    return curves


def aperture(sources, path=PLOTS / "aperture.png"):
    """hs(t) of every curve with its window edges; the curves go beside the plot as JSON to redraw it."""
    curves = aperture_curves(sources)
    path = Path(path)
    labels = list(dict.fromkeys(curve["label"] for curve in curves))
    figure, axes = plt.subplots(figsize=(7.5, 6.5), dpi=90)
    lowest = -0.1
    for curve in curves:
        colour = CORNER_COLOURS.get(curve["corner"], "black")
        style = LABEL_STYLES[labels.index(curve["label"]) % len(LABEL_STYLES)]
        offsets = 1e12 * np.array(curve["offset_s"])
        spacing = offsets[1] - offsets[0]
        revision = curve["commit"][:10] + curve["commit"][40:]
        bound = "no floor" if curve["floor_per_s"] is None else \
            f"{curve['bounded_count']} below {1e-9 * curve['floor_per_s']:.3f}/ns"
        axes.stairs(1e-9 * np.array(curve["hs_per_s"]), np.append(offsets - spacing / 2, offsets[-1] + spacing / 2),
                    color=colour, linestyle=style, linewidth=1.2,
                    label=f"{curve['label']}, {curve['corner']}: integral {curve['integral']:.3f}, "
                          f"{100 * curve['outside']:.1f}% outside, {curve['points']} of {offsets.size} converged, "
                          f"{bound}\n{curve['command']}, commit {revision}")
        for edge in curve["window_s"]:
            axes.axvline(1e12 * edge, color=colour, linestyle=style, linewidth=0.7, alpha=0.6)
        unconverged = ~np.array(curve["converged"], bool)
        axes.plot(offsets[unconverged], np.zeros(np.count_nonzero(unconverged)), "x", color=colour, markersize=5)
        bounded = np.array(curve["bounded"], bool)
        floor = 0.0 if curve["floor_per_s"] is None else 1e-9 * curve["floor_per_s"]
        axes.errorbar(offsets[bounded], np.zeros(np.count_nonzero(bounded)), yerr=floor, fmt="none", ecolor=colour,
                      elinewidth=1.0, capsize=3)
        lowest = min(lowest, 1.1 * min(1e-9 * min(curve["hs_per_s"]), -floor))
    axes.set_xlabel("time of the input impulse from the rising 50% point at the CK or CKB pin (ps)")
    axes.set_ylabel("hs (1/ns)")
    axes.set_ylim(bottom=lowest)
    axes.set_title("Slicer sensitivity hs(t) through clkbuf, bisected on transistors. Thin lines mark each "
                   "run's steering window,\nbars the bound on cells quiet at the impulse limit in both signs, "
                   "crosses the cells whose search did not converge", fontsize=8)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=6, loc="upper center", bbox_to_anchor=(0.5, -0.1), ncol=1, frameon=False)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    command = shlex.join(["python3", "-m", "drupa4.plots", "aperture", *map(str, sources)])
    saved = {"generated": f"by {command}; do not edit, rerun the benches and the plot",
             "curves": [{key: curve[key] for key in CURVE_KEYS} for curve in curves]}
    path.with_suffix(".json").write_text(json.dumps(saved, indent=1) + "\n")
    figure.savefig(path)
    plt.close(figure)
    return path


FIGURES = {"channel": channel_loss, "eye": eye_long, "model": model}


def main(arguments):
    if arguments[:1] == ["eye"] and len(arguments) == 2:
        print(eye_long(arguments[1]))
        return 0
    if arguments[:1] == ["training"] and len(arguments) in (2, 3):
        print(training(*arguments[1:]))
        return 0
    if arguments[:1] == ["aperture"]:
        rest = arguments[1:]
        out = PLOTS / "aperture.png"
        if rest[:1] == ["--out"] and len(rest) > 1:
            out, rest = Path(rest[1]), rest[2:]
        print(aperture(rest, out))
        return 0
    if arguments[:1] == ["model"] and len(arguments) in (2, 3, 4):
        route = arguments[2] if len(arguments) > 2 else "long"
        delay = 1e-12 * float(arguments[3]) if len(arguments) == 4 else None
        for path in model(arguments[1], route, delay):
            print(path)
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
