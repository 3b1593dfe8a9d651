"""Threshold of one slicer channel at a few DAC codes, by flip-point search on transistors."""

import argparse
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from drupa4 import slicer_deck as bench  # noqa: E402

CODES = (0, 1, -1, 255, -255, -256)


WARMUP = 16
SETTLE = 3
# the flip of a channel moves by up to about 0.1 mV with its recent decisions
TOLERANCE = 0.2e-3


def simulate_factory(corner, folder):
    vdd = bench.vdd_of(corner)
    bias = bench.bias_lines(corner, folder)
    count = [0]

    def simulate(plan):
        first_code = next(iter(plan))
        levels = [bench.guess(first_code, vdd)] * WARMUP
        codes = [first_code] * WARMUP
        keys = []
        for code, staircase in plan.items():
            levels += [staircase[0]] * SETTLE + list(staircase)
            codes += [code] * (len(staircase) + SETTLE)
            keys.append((code, len(levels) - len(staircase), len(staircase)))
        cycles = range(1, len(levels) + 1)
        body = "\n".join([
            bias,
            bench.unit_lines({0}),
            bench.clock_lines(vdd, len(levels) + 1),
            bench.input_lines(corner, levels),
            bench.code_lines(corner, "c", codes),
            bench.channel_lines("c", 0),
            bench.partner_lines(corner),
        ])
        control = "\n".join([
            f"tran 2p {bench.window_end(len(levels)) + bench.PERIOD:.6g}",
            bench.sample_lines("c", cycles),
        ])
        count[0] += 1
        text = bench.run(bench.deck(corner, "slicer threshold staircase", body, control), folder,
                         f"staircase{count[0]}")
        outcomes = bench.decisions(text, "c", cycles)
        return {code: outcomes[first:first + size] for code, first, size in keys}

    return simulate


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=bench.CHOICES, default="tt")
    parser.add_argument("--codes", type=int, nargs="+", default=list(CODES))
    arguments = parser.parse_args(argv)
    corner = arguments.corner
    vdd = bench.vdd_of(corner)
    folder = bench.scratch(f"tdac_threshold_{corner}")
    starts = {code: bench.guess(code, vdd) for code in arguments.codes}
    brackets = bench.search(simulate_factory(corner, folder), starts, 0.016, 3, 8, TOLERANCE)
    thresholds = {code: 0.5 * (low + high) for code, (low, high) in brackets.items()}
    for code in sorted(thresholds):
        label = f"m{-code}" if code < 0 else f"{code}"
        print(f"threshold_{label}_mv = {thresholds[code] * 1e3:.3f}")
        print(f"resolution_{label}_mv = {(brackets[code][1] - brackets[code][0]) * 1e3:.3f}")
    if 1 in thresholds and -1 in thresholds:
        print(f"lsb_mv = {(thresholds[1] - thresholds[-1]) / 2 * 1e3:.4f}")
    if 0 in thresholds and -1 in thresholds:
        print(f"step_sign_mv = {(thresholds[0] - thresholds[-1]) * 1e3:.4f}")
    if 255 in thresholds:
        print(f"span_pos_mv = {thresholds[255] * 1e3:.2f}")
    if -256 in thresholds:
        print(f"span_neg_mv = {-thresholds[-256] * 1e3:.2f}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu_s = {children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
