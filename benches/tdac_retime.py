"""A code step from -1 to 0 whose sign bit arrives 200 ps before the other bits, inside a window.

The same step is also applied cleanly in the middle of the reset half. Because the tdac
holds its code while ck is high, the window in which the skewed bits arrive must integrate
exactly as it does with the clean step, and the step must only show from the next window.
"""

import argparse
import os
import sys

import slicer_deck as bench

LEVEL = 0.005
LEAD = 200e-12
WARMUP = 16
AFTER = 3


def run_case(corner, folder, name, skewed):
    vdd = bench.vdd_of(corner)
    step = WARMUP + 1
    cycles = step + AFTER
    codes = [-1] * WARMUP + [0] * (cycles - WARMUP)
    early = None
    if skewed:
        # the other bits land 350 ps into the window before the step and the sign bit 200 ps earlier
        arrival = bench.window_end(step - 1) - bench.PERIOD / 2 + 0.35e-9
        early = {k: bench.change_time(step) - arrival for k in range(8)}
        early[8] = early[0] + LEAD
    body = "\n".join([
        bench.bias_lines(corner, folder),
        bench.unit_lines({0}),
        bench.clock_lines(vdd, cycles + 1),
        bench.input_lines(corner, [LEVEL] * cycles),
        bench.code_lines(corner, "c", codes, early=early),
        bench.channel_lines("c", 0),
        bench.partner_lines(corner),
    ])
    watched = range(step - 1, cycles + 1)
    control = "\n".join([
        f"tran 2p {bench.window_end(cycles) + bench.PERIOD:.6g}",
        bench.sample_lines("c", watched),
        *(f"meas tran p{cycle} find v(cintp) at={bench.window_end(cycle):.6g}" for cycle in watched),
        *(f"meas tran n{cycle} find v(cintn) at={bench.window_end(cycle):.6g}" for cycle in watched),
    ])
    text = bench.run(bench.deck(corner, f"tdac retiming, {name}", body, control), folder, name)
    values = bench.figures(text, [f"{side}{cycle}" for side in "pn" for cycle in watched])
    held = {cycle: values[f"p{cycle}"] - values[f"n{cycle}"] for cycle in watched}
    return list(watched), bench.decisions(text, "c", watched), held


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=bench.CORNERS, default=os.environ.get("SIGNOFF_CORNER", "tt"))
    arguments = parser.parse_args(argv)
    corner = arguments.corner
    folder = bench.scratch(f"tdac_retime_{corner}")
    cycles, clean, clean_held = run_case(corner, folder, "clean", False)
    _, skewed, skewed_held = run_case(corner, folder, "skewed", True)
    window = cycles[0]
    print(f"window_decision_clean = {clean[0]}")
    print(f"window_decision_skewed = {skewed[0]}")
    print(f"window_held_clean_mv = {clean_held[window] * 1e3:.4f}")
    print(f"window_held_skewed_mv = {skewed_held[window] * 1e3:.4f}")
    print(f"window_held_difference_mv = {abs(skewed_held[window] - clean_held[window]) * 1e3:.4f}")
    print(f"window_decision_changes = {int(clean[0] != skewed[0])}")
    after = cycles[1:]
    print(f"later_decision_differences = {sum(1 for a, b in zip(clean[1:], skewed[1:]) if a != b)}")
    print(f"later_held_difference_max_mv = "
          f"{max(abs(skewed_held[c] - clean_held[c]) for c in after) * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
