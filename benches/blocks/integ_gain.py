"""Integrator gain Gm*T/C, droop at the window end and the supply current of each slicer block."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from drupa4 import slicer_deck as bench  # noqa: E402

STEP = 0.02
SUPPLIES = ("vdd_integ", "vdd_tdac", "vdd_strongarm", "vdd_srlatch", "vdd_dacbias")


WARMUP = 12
SWING = 0.45


def reset_residual(corner, folder):
    """Worst differential left at the end of reset after alternating full-swing windows, and the reset level."""
    vdd = bench.vdd_of(corner)
    cycles = WARMUP + 6
    levels = [SWING if cycle % 2 else -SWING for cycle in range(cycles)]
    body = "\n".join([
        bench.bias_lines(corner, folder),
        bench.unit_lines({0}),
        bench.clock_lines(vdd, cycles),
        bench.input_lines(corner, levels),
        bench.code_lines(corner, "c", [0]),
        bench.channel_lines("c", 0),
        bench.partner_lines(corner),
    ])
    starts = [bench.window_end(cycle) - bench.PERIOD / 2 - bench.EDGE for cycle in range(WARMUP, cycles)]
    measures = []
    for index, start in enumerate(starts):
        measures += [f"meas tran start_p{index} find v(cintp) at={start:.6g}",
                     f"meas tran start_n{index} find v(cintn) at={start:.6g}"]
    control = "\n".join([f"tran 2p {starts[-1] + 0.05e-9:.6g}", *measures])
    names = [f"start_{side}{index}" for index in range(len(starts)) for side in "pn"]
    values = bench.figures(bench.run(bench.deck(corner, "integrator reset residual", body, control), folder, "reset"),
                           names)
    differential = max(abs(values[f"start_p{index}"] - values[f"start_n{index}"]) for index in range(len(starts)))
    level = min(0.5 * (values[f"start_p{index}"] + values[f"start_n{index}"]) - vdd for index in range(len(starts)))
    return differential, level


def run_level(corner, folder, name, level):
    vdd = bench.vdd_of(corner)
    cycles = WARMUP + 4
    end = bench.window_end(cycles - 1)
    first, last = bench.window_end(WARMUP), bench.window_end(cycles - 1)
    body = "\n".join([
        bench.bias_lines(corner, folder),
        bench.unit_lines({0}),
        bench.clock_lines(vdd, cycles),
        bench.input_lines(corner, [level]),
        bench.code_lines(corner, "c", [0]),
        bench.channel_lines("c", 0),
        bench.partner_lines(corner),
    ])
    measures = [f"meas tran node_p find v(cintp) at={end:.6g}",
                f"meas tran node_n find v(cintn) at={end:.6g}"]
    measures += [f"meas tran {supply}_current avg i(v{supply}) from={first:.6g} to={last:.6g}" for supply in SUPPLIES]
    control = "\n".join([f"tran 2p {end + 0.05e-9:.6g}", *measures])
    names = ["node_p", "node_n"] + [f"{supply}_current" for supply in SUPPLIES]
    text = bench.run(bench.deck(corner, f"integrator gain, {name}", body, control), folder, name)
    return bench.figures(text, names)


def gain_and_droop(high, low, step, vdd):
    """Differential gain from runs at +step and -step, and the mean droop of the four node voltages below vdd."""
    if step <= 0:
        raise ValueError("the input step must be positive")
    gain = ((high["node_p"] - high["node_n"]) - (low["node_p"] - low["node_n"])) / (2 * step)
    droop = vdd - 0.25 * (high["node_p"] + high["node_n"] + low["node_p"] + low["node_n"])
    return gain, droop


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=bench.CORNERS, default="tt")
    arguments = parser.parse_args(argv)
    corner = arguments.corner
    vdd = bench.vdd_of(corner)
    folder = bench.scratch(f"integ_gain_{corner}")
    high = run_level(corner, folder, "high", STEP)
    low = run_level(corner, folder, "low", -STEP)
    gain, droop = gain_and_droop(high, low, STEP, vdd)
    print(f"gain = {gain:.4f}")
    print(f"droop_mv = {droop * 1e3:.1f}")
    for supply in SUPPLIES:
        current = -0.5 * (high[f"{supply}_current"] + low[f"{supply}_current"])
        print(f"{supply[4:]}_current_ua = {current * 1e6:.2f}")
    differential, level = reset_residual(corner, folder)
    print(f"reset_residual_uv = {differential * 1e6:.1f}")
    print(f"reset_level_above_vdd_mv = {level * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
