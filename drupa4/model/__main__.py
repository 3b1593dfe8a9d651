"""python3 -m drupa4.model --blocks FILE [FILE ...]: the model's figures as name = value.

With one file the figures are those of its corner. With several, one clock
delay is chosen for all of them, each corner is evaluated at it, and every
figure carries its corner's name.
"""

import argparse
import shlex
import sys
import time

import numpy as np

from drupa4.model import corner, distortion, frontend, inputs, link, statistics


def figures(result, short_eye=None):
    """The model's figures; short_eye is the worst-case eye on the first model's 40 ns span, if taken."""
    choice = result.choice
    budget = choice.budget
    lines = {
        "span_ns": 1e9 * result.span,
        "hs_points": result.aperture_points,
        "hs_gain": result.aperture.gain,
        "hs_centroid_ps": 1e12 * result.aperture.centroid,
        "level_ratio": result.level_ratio,
        "pulse_check": result.pulse_check,
        "best_code": choice.code,
        "delay_ps": 1e12 * choice.delay,
        "own_code": choice.own_code,
        "best_delay_ps": 1e12 * choice.own_delay,
    }
    for name, eye in zip(distortion.THRESHOLDS, choice.eyes):
        lines[f"eye_{name}_mv"] = 1e3 * eye
    lines["eye_worst_mv"] = 1e3 * choice.worst
    if short_eye is not None:
        lines["eye_worst_40ns_mv"] = 1e3 * short_eye
    lines.update({
        "eye_own_mv": 1e3 * choice.own_eye,
        "residual_offset_mv": 1e3 * budget.residual_offset,
        "half_lsb_mv": 1e3 * budget.half_lsb,
        "tracking_mv": 1e3 * budget.tracking,
        "drift_mv": 1e3 * budget.drift,
        "margin_mv": 1e3 * choice.margin,
        "timing_early_ps": 1e12 * choice.early,
        "timing_late_ps": 1e12 * choice.late,
        "noise_mv": 1e3 * result.noise,
        "jitter_ps": 1e12 * result.jitter,
    })
    for name, rate in zip(distortion.THRESHOLDS, result.log_rates):
        lines[f"ber_exponent_{name}"] = -rate
    lines["ber_exponent"] = result.ber_exponent
    lines["ber_exponent_off_centre"] = -result.log_rate_off_centre
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m drupa4.model", description=__doc__)
    parser.add_argument("--blocks", required=True, nargs="+", help="block measurements, one JSON file a corner")
    parser.add_argument("--route", default="long", choices=inputs.ROUTES)
    parser.add_argument("--delay", type=float, metavar="PS", help="clock delay applied at every corner, ps")
    parser.add_argument("--noise", type=float, default=1e3 * statistics.NOISE, metavar="MV", help="rms noise, mV")
    parser.add_argument("--jitter", type=float, default=1e12 * statistics.JITTER, metavar="PS", help="rms jitter, ps")
    parser.add_argument("--span", type=float, default=1e9 * link.SPAN, metavar="NS",
                        help="span of the pulse summed, ns")
    parser.add_argument("--frontend", metavar="FILE", help="also write the front end's parameter set here")
    parser.add_argument("--offsets", type=float, nargs=len(frontend.CHANNELS), metavar="MV",
                        help=f"channel offsets in mV for the parameter set, ordered {' '.join(frontend.CHANNELS)}")
    arguments = parser.parse_args(argv)

    start = time.process_time()
    corners = [inputs.read(path) for path in arguments.blocks]
    names = [blocks.corner for blocks in corners]
    if len(set(names)) != len(names):
        raise ValueError(f"each corner must come once, not {', '.join(names)}")
    if len(corners) > 1 and (arguments.delay is not None or arguments.frontend):
        raise ValueError("--delay and --frontend take the block measurements of one corner")
    noise, jitter = 1e-3 * arguments.noise, 1e-12 * arguments.jitter
    applied = None if arguments.delay is None else 1e-12 * arguments.delay
    span = 1e-9 * arguments.span
    if not span > 0:
        raise ValueError(f"the span must be positive, not {arguments.span} ns")

    scanned = [corner.scan(blocks, arguments.route, applied, span) for blocks in corners]
    if len(corners) > 1:
        applied, margins = corner.common_delay(scanned)
        print(f"# one clock delay for {', '.join(names)}, {arguments.route} route")
        print(f"phase_delay_ps = {1e12 * applied:.0f}")
        for name, margin in zip(names, margins):
            print(f"phase_margin_mv_{name} = {1e3 * margin:.6g}")

    for each in scanned:
        result = corner.settle(each, applied, noise, jitter)
        short_eye = corner.worst_eye(each.blocks, arguments.route, result.choice.delay, link.SHORT_SPAN)
        suffix = "" if len(corners) == 1 else f"_{result.corner}"
        print(f"# {result.corner}, {result.route} route, model on {result.source}")
        for name, value in figures(result, short_eye).items():
            print(f"{name}{suffix} = {value:.6g}" if isinstance(value, float) else f"{name}{suffix} = {value}")

    if arguments.frontend:
        offsets = None if arguments.offsets is None else 1e-3 * np.array(arguments.offsets)
        parameters = frontend.build(result, corners[0], offsets=offsets, noise=noise)
        command = shlex.join(["python3", "-m", "drupa4.model"] + (sys.argv[1:] if argv is None else list(argv)))
        frontend.write(arguments.frontend, parameters, command)
    print(f"cpu_s = {time.process_time() - start:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
