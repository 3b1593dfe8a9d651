#!/usr/bin/env python3
"""Builds rx_ctrl under Icarus, runs the cocotb cases on each parameter set, prints failures and cases."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from drupa4 import logic  # noqa: E402
from drupa4.model import frontend  # noqa: E402

count = logic.count


def run_set(build, path, cases):
    name = Path(path).stem
    misses = build / name / "misses.txt"
    misses.unlink(missing_ok=True)
    results = logic.run(build, "test_rx_ctrl", build / name, path, cases=cases)
    ran, failed = count(results)
    listed = misses.read_text().splitlines() if misses.is_file() else []
    return name, ran, failed, listed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--parameters", nargs="+", default=None,
                        help="parameter sets (default: those from block measurements in tests/cases, "
                             "or the synthetic ones while there are none)")
    parser.add_argument("--build", default=str(logic.BUILD))
    parser.add_argument("--cases", default=None, help="run only cases whose names match this pattern")
    parser.add_argument("--full", default="tt_long",
                        help="the set that runs every case; the others run the bring-up cases (default: tt_long)")
    parser.add_argument("--jobs", type=int, default=3, help="simulations at once, one thread each")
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
    with ThreadPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
        runs = [pool.submit(run_set, build, path,
                            arguments.cases or (None if path == full else "test_bring_up|test_reset"))
                for path in sets]
        outcomes = [each.result() for each in runs]

    ran = failed = 0
    for name, set_ran, set_failed, listed in outcomes:
        print(f"# {name}: {set_failed} of {set_ran} cases failed")
        for line in listed:
            print(f"# listed miss: {line}")
        ran += set_ran
        failed += set_failed
    print(f"failures = {failed}")
    print(f"cases = {ran}")
    print(f"cpu_s = {logic.cpu_seconds() - start:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
