"""Decisions of one slicer channel a few mV either side of its threshold, and how fast they resolve."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from drupa4 import slicer_deck as bench  # noqa: E402
from tdac_threshold import SETTLE, TOLERANCE, WARMUP, simulate_factory  # noqa: E402

OVERDRIVES = (0.004, 0.002, 0.001, 0.0005)
REPEATS = 2


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=bench.CHOICES, default="ss")
    parser.add_argument("--reset-delay-ps", type=float, default=bench.RESET_DELAY * 1e12,
                        help="start of the integrator reset after the StrongARM clock edge")
    parser.add_argument("--rounds", type=int, default=2, help="staircases of the threshold search")
    arguments = parser.parse_args(argv)
    corner = arguments.corner
    vdd = bench.vdd_of(corner)
    # clock_lines reads the delay from the deck module for every deck of this run
    bench.RESET_DELAY = arguments.reset_delay_ps * 1e-12
    folder = bench.scratch(f"slicer_decision_{corner}_{arguments.reset_delay_ps:.0f}ps")

    low, high = bench.search(simulate_factory(corner, folder), {0: bench.guess(0, vdd)}, 0.008, arguments.rounds, 8,
                             TOLERANCE)[0]
    threshold = 0.5 * (low + high)
    print(f"reset_delay_ps = {arguments.reset_delay_ps:.1f}")
    print(f"threshold_mv = {threshold * 1e3:.3f}")
    print(f"resolution_mv = {(high - low) * 1e3:.3f}")

    levels, expected = [threshold] * (WARMUP + SETTLE), [None] * (WARMUP + SETTLE)
    for overdrive in OVERDRIVES:
        for _ in range(REPEATS):
            levels += [threshold + overdrive, threshold - overdrive]
            expected += [1, 0]
    cycles = len(levels)
    # ngspice runs inside folder, so a relative scratch path must not be given to wrdata
    waveform = folder.resolve() / "decision.txt"
    body = "\n".join([
        bench.bias_lines(corner, folder),
        bench.unit_lines({0}),
        bench.clock_lines(vdd, cycles + 1),
        bench.input_lines(corner, levels),
        bench.code_lines(corner, "c", [0]),
        bench.channel_lines("c", 0),
        bench.partner_lines(corner),
    ])
    measured = [cycle for cycle in range(1, cycles + 1) if expected[cycle - 1] is not None]
    control = "\n".join([
        f"tran 2p {bench.window_end(cycles) + bench.PERIOD:.6g}",
        bench.sample_lines("c", measured),
        f"wrdata {waveform} v(sa) v(coutp) v(coutn)",
    ])
    text = bench.run(bench.deck(corner, "slicer decisions near threshold", body, control), folder, "decision")
    outcomes = bench.decisions(text, "c", measured)
    times, (strobe, positive, negative) = bench.read_columns(waveform, 3)
    resolved = [min(pair) for pair in zip(positive, negative)]
    windows = [(bench.window_end(cycle) - 0.1e-9, bench.window_end(cycle) + 0.45e-9) for cycle in measured]
    delays = bench.crossing_delays(times, strobe, resolved, vdd / 2, windows)

    for index, overdrive in enumerate(OVERDRIVES):
        part = slice(index * 2 * REPEATS, (index + 1) * 2 * REPEATS)
        wrong = sum(1 for cycle, outcome in zip(measured[part], outcomes[part]) if outcome != expected[cycle - 1])
        label = f"{overdrive * 1e4:.0f}"
        print(f"wrong_{label}_tenth_mv = {wrong}")
        print(f"delay_{label}_tenth_mv_ps = {max(delays[part]) * 1e12:.1f}")
    print(f"wrong_total = {sum(1 for cycle, outcome in zip(measured, outcomes) if outcome != expected[cycle - 1])}")
    print(f"delay_max_ps = {max(delays) * 1e12:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
