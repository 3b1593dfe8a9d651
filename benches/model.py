#!/usr/bin/env python3
"""Block measurements at one corner, the model on both routes, and rx_ctrl trained on each in Icarus."""

import argparse
import contextlib
import io
import json
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from drupa4 import blocks, cores, kit, lane, logic  # noqa: E402
from drupa4.model import corner, frontend, inputs, link  # noqa: E402

ROUTES = ("long", "short")
OFFSET_SPAN = 40e-3
OFFSET_SEED = 1
TRAIN_SEED = 1
# the long route trains at the lane's delay; the short route has none yet and trains at its own best
FIXED_DELAYS = {"long": lane.CLOCK_DELAY_LONG}


def arguments(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(kit.CORNERS), default=os.environ.get("SIGNOFF_CORNER", "tt"))
    source = parser.add_mutually_exclusive_group()
    source.add_argument("--blocks", type=Path, help="block measurements already made at the corner")
    source.add_argument("--synthetic", action="store_true",
                        help="closed-form block figures from tests/cases/synthetic_blocks.py, not simulated")
    parser.add_argument("--folder", type=Path,
                        help="run folder (default $SIGNOFF_DIR, or build/model_bench/CORNER or CORNER_synthetic)")
    parser.add_argument("--words", type=int, default=logic.WORDS, help="word clocks traced from the start bit")
    return parser.parse_args(argv)


def measured_blocks(corner_name, folder, command=None):
    """Every block measurement on transistors, its figures printed with a blocks_ prefix."""
    place = blocks.files(corner_name, folder / "blocks")
    out = folder / "blocks.json"
    text = io.StringIO()
    with contextlib.redirect_stdout(text):
        blocks.measure(place, corner_name, command or f"python3 benches/model.py --corner {corner_name}", out)
    for line in text.getvalue().splitlines():
        name, equals, value = line.partition(" = ")
        print(f"blocks_{name} = {value}" if equals else f"# {line}")
    return out


def synthetic_blocks(corner_name, folder):
    out = folder / "blocks.json"
    subprocess.run([sys.executable, str(ROOT / "tests" / "cases" / "synthetic_blocks.py"), str(out), corner_name],
                   check=True)
    return out


def channel_offsets():
    """Fixed-seed offsets of the eight slicer channels, so that the trim has work on every one."""
    return np.random.default_rng(OFFSET_SEED).uniform(-OFFSET_SPAN, OFFSET_SPAN, len(frontend.CHANNELS))


def train_route(parameters, folder, words, built):
    trace = logic.train(parameters, folder, words=words, seed=TRAIN_SEED, built=built)
    return trace, logic.trained_settling(trace, parameters)


def trained_figures(scanned, applied, code, parameters):
    """The model at the delay that the route trained at and the CTLE code that rx_ctrl settled on.

    A route without a fixed delay trains at the model's own best delay. The figures are the
    worst-case eye and BER exponent at the trained code, the trained code less the best
    worst-case code at that delay, and the noise-free PRBS7 eye of the front end at both codes.
    """
    applied = corner.settle(scanned).choice.delay if applied is None else applied
    best = corner.settle(scanned, applied)
    trained = corner.settle(scanned, applied, code=code)
    return {"trained_eye_worst_mv": 1e3 * trained.choice.worst, "ber_exponent": trained.ber_exponent,
            "trained_code_above_model": code - best.choice.code,
            "trained_prbs_eye_mv": 1e3 * frontend.prbs_eye(parameters, code),
            "model_prbs_eye_mv": 1e3 * frontend.prbs_eye(parameters, best.choice.code)}


def main(argv=None):
    options = arguments(argv)
    cores.RANK = cores.MODEL
    start = logic.cpu_seconds()
    default = ROOT / "build" / "model_bench" / (f"{options.corner}_synthetic" if options.synthetic else options.corner)
    folder = options.folder or Path(os.environ.get("SIGNOFF_DIR") or default)
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)

    if options.blocks:
        path = options.blocks
    elif options.synthetic:
        path = synthetic_blocks(options.corner, folder)
    else:
        path = measured_blocks(options.corner, folder)
    measurements = inputs.read(path)
    if measurements.corner != options.corner:
        raise ValueError(f"{path} holds corner {measurements.corner}, not {options.corner}")
    print(f"# block measurements: {measurements.source}")
    for name, value in blocks.record_window_figures(json.loads(path.read_text())).items():
        print(f"{name} = {value:.6g}")

    offsets = channel_offsets()
    print("# channel offsets (mV): " + " ".join(f"{name} {1e3 * value:+.1f}"
                                              for name, value in zip(frontend.CHANNELS, offsets)))
    print(f"span_ns = {1e9 * link.SPAN:.0f}")
    sets, scans = {}, {}
    for route in ROUTES:
        applied = FIXED_DELAYS.get(route)
        scans[route] = corner.scan(measurements, route, applied)
        own = corner.settle(scans[route])
        result = own if applied is None else corner.settle(scans[route], applied)
        print(f"model_code_{route} = {own.choice.code}")
        print(f"model_delay_ps_{route} = {1e12 * own.choice.delay:.0f}")
        print(f"model_eye_worst_mv_{route} = {1e3 * own.choice.worst:.4g}")
        print(f"ber_exponent_own_{route} = {own.ber_exponent:.4g}")
        short_eye = corner.worst_eye(measurements, route, own.choice.delay, link.SHORT_SPAN)
        print(f"model_eye_worst_40ns_mv_{route} = {1e3 * short_eye:.4g}")
        if applied is not None:
            print(f"delay_drift_ps = {1e12 * (own.choice.delay - applied):.1f}")
            print(f"fixed_delay_ps_{route} = {1e12 * applied:.0f}")
            print(f"fixed_code_{route} = {result.choice.code}")
            print(f"fixed_eye_worst_mv_{route} = {1e3 * result.choice.worst:.4g}")
            print(f"ber_exponent_fixed_{route} = {result.ber_exponent:.4g}")
        sets[route] = frontend.build(result, measurements, offsets=offsets, noise=result.noise)
        frontend.write(folder / f"frontend_{route}.json", sets[route], "python3 benches/model.py")

    built = logic.build(folder / "rtl")
    with ThreadPoolExecutor(max_workers=len(ROUTES)) as pool:
        runs = {route: pool.submit(train_route, sets[route], folder / route, options.words, built)
                for route in ROUTES}
        outcomes = {route: run.result() for route, run in runs.items()}

    for route, (trace, settled) in outcomes.items():
        for state, words in logic.words_per_state(trace).items():
            print(f"words_{state.lower()}_{route} = {words}")
        adapt = logic.adapt_word(trace)
        print(f"adapt_words_{route} = {trace.words if adapt is None else adapt}")
        if not settled.settled:
            print(f"# {route}: not settled, ADAPT {'never reached' if adapt is None else 'reached'}; "
                  "the figures below are the run's length and its largest threshold error")
        print(f"settle_words_{route} = {settled.words}")
        print(f"settle_error_mv_{route} = {1e3 * settled.error:.3f}")
        print(f"ctle_code_{route} = {trace.ctle[-1]}")
        figures = trained_figures(scans[route], FIXED_DELAYS.get(route), int(trace.ctle[-1]), sets[route])
        for name, value in figures.items():
            suffix = "" if (name, route) == ("ber_exponent", "long") else f"_{route}"
            print(f"{name}{suffix} = {value:.4g}")
        for name, code in zip(frontend.CHANNELS, trace.codes[-1]):
            print(f"code_{name}_{route} = {code}")
        print(f"level_top_codes_{route} = {trace.top[-1]:.4g}")
        print(f"level_bottom_codes_{route} = {trace.bottom[-1]:.4g}")

    both = logic.combined(settled for _, settled in outcomes.values())
    print(f"# {options.words} word clocks traced on each route")
    print(f"settle_words = {both.words}")
    print(f"settle_error_mv = {1e3 * both.error:.3f}")
    print(f"cpu_s = {logic.cpu_seconds() - start:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
