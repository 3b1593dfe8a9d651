"""Code steps into the tdac with skewed lines, against channels that hold the stepped code."""

import argparse
import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from drupa4 import slicer_deck as bench  # noqa: E402

LEVEL = 0.005
STEP = 4
WIDE_STEP = 3
SETTLED = 16
# arrival of each changing line inside the window before its step, after ck rises
SIGN_STEP = {"seg7": 0.15e-9} | {f"bin{bit}": 0.35e-9 for bit in range(5)}
SEGMENT_STEP = {"seg8": 0.15e-9, "bin4": 0.2e-9, "bin3": 0.25e-9, "bin2": 0.3e-9, "bin1": 0.35e-9, "bin0": 0.4e-9}
WIDE = {"seg8": 0.35e-9}


def lead_times(step, arrivals):
    """Lead of each line before the middle of the reset half that precedes the step's window."""
    window_start = bench.window_end(step - 1) - bench.PERIOD / 2
    return {line: bench.change_time(step) - (window_start + arrival) for line, arrival in arrivals.items()}


def error_lsb(stepped, held, lower, upper):
    """Threshold error of a stepped window in LSB, from integrated differences in volts.

    held holds the stepped code; lower and upper hold codes one apart, upper the lower code.
    """
    lsb = upper - lower
    if lsb <= 0:
        raise bench.BenchError(f"one code integrates {lsb * 1e3:.4f} mV, not a positive step")
    return (stepped - held) / lsb


def simulate(corner, folder, name, channels, cycles, decided=None):
    """Integrated difference of every channel at the end of every window, and decisions of some.

    channels maps a prefix to (codes, arrivals, step); arrivals is None for a channel that holds.
    """
    vdd = bench.vdd_of(corner)
    units = dict(zip(channels, range(8)))
    sources = []
    for prefix, (codes, arrivals, step) in channels.items():
        early = lead_times(step, arrivals) if arrivals else None
        sources.append(bench.code_lines(corner, prefix, codes, early=early))
    # The lane's step options moved the first-window errors after a step by 0.06 to 0.09 LSB from a
    # run at a 2 ps ceiling (tt), and the trapezoidal rule at a 10 ps ceiling stayed within 0.02 LSB,
    # so only the lane's solver is taken.
    body = "\n".join([
        f".options {bench.lane.Plan.solver}",
        bench.bias_lines(corner, folder),
        bench.unit_lines(set(units.values())),
        bench.clock_lines(vdd, cycles + 1),
        bench.input_lines(corner, [LEVEL] * cycles),
        *sources,
        *(bench.quad_lines(prefix, units[prefix]) for prefix in channels),
    ])
    watched = range(1, cycles + 1)
    # 10 ps ceiling on the step; the compared channels share every time point
    control = "\n".join([
        f"tran 10p {bench.window_end(cycles) + 0.05e-9:.6g}",
        *(bench.sample_lines(prefix, cycles_decided) for prefix, cycles_decided in (decided or {}).items()),
        *(f"meas tran {prefix}_{side}{cycle} find v({bench.inner(prefix, 'int' + side)}) "
          f"at={bench.window_end(cycle):.6g}"
          for prefix in channels for side in "pn" for cycle in watched),
    ])
    text = bench.run(bench.deck(corner, f"tdac code steps, {name}", body, control), folder, name)
    values = bench.figures(text, [f"{prefix}_{side}{cycle}" for prefix in channels for side in "pn"
                                  for cycle in watched])
    held = {prefix: {cycle: values[f"{prefix}_p{cycle}"] - values[f"{prefix}_n{cycle}"] for cycle in watched}
            for prefix in channels}
    outcomes = {prefix: dict(zip(cycles_decided, bench.decisions(text, prefix, cycles_decided)))
                for prefix, cycles_decided in (decided or {}).items()}
    return held, outcomes


def one_code_steps(corner, folder):
    cycles = STEP
    holding = {f"hold{code}".replace("-", "m"): ([code] * cycles, None, STEP) for code in (-1, 0, 31, 32)}
    stepped = {
        "sign": ([-1] * (STEP - 1) + [0], SIGN_STEP, STEP),
        "segment": ([31] * (STEP - 1) + [32], SEGMENT_STEP, STEP),
    }
    window = STEP - 1
    decided = {prefix: [window] for prefix in ("sign", "holdm1", "segment", "hold31")}
    return simulate(corner, folder, "steps", holding | stepped, cycles, decided)


def wide_step(corner, folder):
    cycles = WIDE_STEP + SETTLED - 1
    channels = {
        "wide": ([0] * (WIDE_STEP - 1) + [32] * (cycles - WIDE_STEP + 1), WIDE, WIDE_STEP),
        "hold32": ([32] * cycles, None, WIDE_STEP),
    }
    held, _ = simulate(corner, folder, "settling", channels, cycles)
    return held


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=bench.CHOICES, default=os.environ.get("SIGNOFF_CORNER", "tt"))
    arguments = parser.parse_args(argv)
    corner = arguments.corner
    folder = bench.scratch(f"tdac_retime_{corner}")

    held, outcomes = one_code_steps(corner, folder)
    window = STEP - 1
    print(f"window_decision_held = {outcomes['holdm1'][window]}")
    print(f"window_decision_skewed = {outcomes['sign'][window]}")
    print(f"window_decision_changes = {int(outcomes['sign'][window] != outcomes['holdm1'][window])}")
    print(f"window_held_mv = {held['holdm1'][window] * 1e3:.4f}")
    print(f"window_held_difference_mv = {abs(held['sign'][window] - held['holdm1'][window]) * 1e3:.4f}")
    print(f"segment_window_decision_changes = {int(outcomes['segment'][window] != outcomes['hold31'][window])}")
    print(f"segment_window_held_difference_mv = "
          f"{abs(held['segment'][window] - held['hold31'][window]) * 1e3:.4f}")

    lsb_zero = held["holdm1"][STEP] - held["hold0"][STEP]
    lsb_segment = held["hold31"][STEP] - held["hold32"][STEP]
    print(f"lsb_integrated_mv = {lsb_zero * 1e3:.4f}")
    print(f"lsb_integrated_segment_mv = {lsb_segment * 1e3:.4f}")
    first = error_lsb(held["sign"][STEP], held["hold0"][STEP], held["hold0"][STEP], held["holdm1"][STEP])
    print(f"sign_step_error_lsb = {abs(first):.4f}")
    segment = error_lsb(held["segment"][STEP], held["hold32"][STEP], held["hold32"][STEP], held["hold31"][STEP])
    print(f"segment_step_error_lsb = {abs(segment):.4f}")

    # the settling deck holds no code 31, so its errors are read with the LSB of the steps deck
    settling = wide_step(corner, folder)
    errors = [error_lsb(settling["wide"][cycle], settling["hold32"][cycle], 0.0, lsb_segment)
              for cycle in range(WIDE_STEP, WIDE_STEP + SETTLED)]
    print(f"wide_step_first_error_lsb = {abs(errors[0]):.4f}")
    print(f"wide_step_second_error_lsb = {abs(errors[1]):.4f}")
    print(f"wide_step_settled_error_lsb = {abs(errors[-1]):.4f}")

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu_s = {children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
