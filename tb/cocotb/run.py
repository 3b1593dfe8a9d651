#!/usr/bin/env python3
"""Builds rx_ctrl under Icarus, runs the cocotb cases on each parameter set, prints failures and cases."""

import argparse
import importlib
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from drupa4 import logic  # noqa: E402
from drupa4.model import frontend  # noqa: E402

MODULE = "test_rx_ctrl"
BRING_UP_CASES = "test_bring_up|test_reset"
# cases of tens of seconds, each given a simulation of its own
LONG_CASES = re.compile(r"\.(test_bring_up|test_adapt_has_no_timeout|test_level_tracker"
                        r"|test_short_route_level_)")

count = logic.count


def case_names(module=MODULE):
    """Full names of the cases of a cocotb test module, in the order cocotb runs them."""
    from cocotb.regression import Test, TestGenerator

    if str(logic.BENCH) not in sys.path:
        sys.path.append(str(logic.BENCH))
    names = []
    for value in vars(importlib.import_module(module)).values():
        if isinstance(value, Test):
            names.append(value.fullname)
        elif isinstance(value, TestGenerator):
            names += [test.fullname for test in value.generate_tests()]
    return names


def split(names, pattern=None, long_cases=LONG_CASES):
    """The cases that pattern finds, cut into runs of consecutive cases with every long case in a run of its own."""
    chosen = [name for name in names if pattern is None or re.search(pattern, name)]
    if not chosen:
        raise RuntimeError(f"no case of {len(names)} matches {pattern}")
    parts, short = [], []
    for name in chosen:
        if long_cases.search(name):
            if short:
                parts.append(short)
                short = []
            parts.append([name])
        else:
            short.append(name)
    if short:
        parts.append(short)
    return parts


def exactly(names):
    return "^(" + "|".join(re.escape(name) for name in names) + ")$"


def run_part(build, path, folder, names):
    misses = folder / "misses.txt"
    misses.unlink(missing_ok=True)
    results = logic.run(build, MODULE, folder, path, cases=exactly(names))
    ran, failed = count(results)
    if ran != len(names):
        raise RuntimeError(f"{results} lists {ran} cases where {len(names)} were chosen")
    listed = misses.read_text().splitlines() if misses.is_file() else []
    return ran, failed, listed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--parameters", nargs="+", default=None,
                        help="parameter sets (default: those from block measurements in tests/cases, "
                             "or the synthetic ones while there are none)")
    parser.add_argument("--build", default=str(logic.BUILD))
    parser.add_argument("--cases", default=None, help="run only cases whose names match this pattern")
    parser.add_argument("--full", default="tt_long",
                        help="the set that runs every case; the others run the bring-up cases (default: tt_long)")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1,
                        help="simulations at once, one thread each (default: one a core)")
    arguments = parser.parse_args(argv)

    start = logic.cpu_seconds()
    sets = arguments.parameters or [str(path) for path in logic.parameter_sets()]
    if not sets:
        raise RuntimeError("no parameter set to run")
    for path in sets:
        parameters = frontend.read(path)
        kind = "synthetic" if logic.synthetic(parameters) else "block measurements"
        print(f"# set {Path(path).stem}: {parameters.corner} {parameters.route}, {kind}")

    build = logic.build(arguments.build)
    full = next((path for path in sets if Path(path).stem.endswith(arguments.full)), sets[0])
    names = case_names()
    parts = {path: split(names, arguments.cases or (None if path == full else BRING_UP_CASES)) for path in sets}

    # long runs go first so that the short ones fill in behind them
    order = sorted(((path, index) for path in sets for index in range(len(parts[path]))),
                   key=lambda key: LONG_CASES.search(parts[key[0]][key[1]][0]) is None)
    with ThreadPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
        runs = {(path, index): pool.submit(run_part, build, path, build / Path(path).stem / f"part{index:02d}",
                                           parts[path][index])
                for path, index in order}
        outcomes = {key: run.result() for key, run in runs.items()}

    ran = failed = 0
    for path in sets:
        set_outcomes = [outcomes[(path, index)] for index in range(len(parts[path]))]
        set_ran = sum(outcome[0] for outcome in set_outcomes)
        set_failed = sum(outcome[1] for outcome in set_outcomes)
        print(f"# {Path(path).stem}: {set_failed} of {set_ran} cases failed")
        for outcome in set_outcomes:
            for line in outcome[2]:
                print(f"# listed miss: {line}")
        ran += set_ran
        failed += set_failed
    print(f"failures = {failed}")
    print(f"cases = {ran}")
    print(f"cpu_s = {logic.cpu_seconds() - start:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
