"""rx_ctrl through Yosys and OpenSTA on the slow and fast sky130hd Liberty, ahead of the flow."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
LIBERTY = {
    "ss": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "ff": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
PERIOD_PS = 8000
SECTIONS = ("paths", "endpoints", "end")
# three decimals in the report
ROUNDING = 0.0015

CELLS = re.compile(r"^\s*(\d+)\s+\S+\s+cells$|^\s*Number of cells:\s+(\d+)$")
NUMBER = r"(-?\d+\.\d+)"
REQUIRED = re.compile(rf"^\s*{NUMBER}\s+data required time$")
ARRIVAL = re.compile(rf"^\s*{NUMBER}\s+data arrival time$")
SLACK = re.compile(rf"^\s*{NUMBER}\s+slack \((MET|VIOLATED)\)$")
PATH_TYPE = re.compile(r"^Path Type: (max|min)$")
ENDPOINT = re.compile(r"^endpoint (\S+) (INF|-?\d+(?:\.\d+)?(?:e[-+]?\d+)?) (INF|-?\d+(?:\.\d+)?(?:e[-+]?\d+)?) ([01])$")


class ReportError(RuntimeError):
    pass


def cell_count(text):
    """Cell count of the one module in a Yosys stat report."""
    counts = []
    for line in text.splitlines():
        match = CELLS.match(line)
        if match:
            counts.append(int(match.group(1) or match.group(2)))
    if len(counts) != 1:
        raise ReportError(f"stat report holds {len(counts)} cell counts, not one")
    if counts[0] == 0:
        raise ReportError("stat report counts no cell")
    return counts[0]


def split_sections(text):
    """Lines of each section of a report of flow/sta.tcl, in order."""
    sections = {}
    current = None
    for line in text.splitlines():
        if line.startswith("Error"):
            raise ReportError(f"sta reported: {line}")
        if line.startswith("section "):
            name = line.split(maxsplit=1)[1].strip()
            expected = SECTIONS[len(sections)] if len(sections) < len(SECTIONS) else None
            if name != expected:
                raise ReportError(f"section {name!r} where {expected!r} was due")
            sections[name] = []
            current = name
        elif current is not None:
            sections[current].append(line)
    if tuple(sections) != SECTIONS:
        missing = [name for name in SECTIONS if name not in sections]
        raise ReportError(f"report lacks section {missing[0]}")
    return sections


def path_slacks(lines):
    """Slack of every path in a report_checks listing, as (type, slack) with type max or min.

    The slack is checked against the path's own required and arrival times, so a sign or a
    setup and hold mix-up in the report or in this reading fails.
    """
    paths = []
    block = None
    for line in lines:
        if line.startswith("Startpoint:"):
            if block is not None:
                raise ReportError(f"path from {block['start']} has no slack line")
            block = {"start": line.split(":", 1)[1].strip(), "type": None, "required": None, "arrival": None}
            continue
        if block is None:
            continue
        for pattern, key in ((PATH_TYPE, "type"), (REQUIRED, "required"), (ARRIVAL, "arrival")):
            match = pattern.match(line)
            # the summary repeats both times with the arrival negated, so the first of each is kept
            if match and block[key] is None:
                block[key] = match.group(1) if key == "type" else float(match.group(1))
        match = SLACK.match(line)
        if match:
            slack, verdict = float(match.group(1)), match.group(2)
            if None in (block["type"], block["required"], block["arrival"]):
                raise ReportError(f"path from {block['start']} lacks its type, required or arrival time")
            if block["type"] == "max":
                expected = block["required"] - block["arrival"]
            else:
                expected = block["arrival"] - block["required"]
            if abs(expected - slack) > ROUNDING:
                raise ReportError(f"{block['type']} path from {block['start']}: slack {slack} against "
                                  f"{expected:.3f} from its required and arrival times")
            if (verdict == "MET") != (slack >= 0):
                raise ReportError(f"path from {block['start']}: slack {slack} marked {verdict}")
            paths.append((block["type"], slack))
            block = None
    if block is not None:
        raise ReportError(f"path from {block['start']} has no slack line")
    return paths


def endpoints(lines):
    """Endpoint lines as (name, setup slack, hold slack, tied), INF as math.inf."""
    rows = []
    for line in lines:
        if not line.strip():
            continue
        match = ENDPOINT.match(line)
        if not match:
            raise ReportError(f"unparsed endpoint line: {line!r}")
        name, setup, hold, tied = match.groups()
        rows.append((name, math.inf if setup == "INF" else float(setup),
                     math.inf if hold == "INF" else float(hold), tied == "1"))
    if not rows:
        raise ReportError("report lists no endpoint")
    return rows


def figures(report, stat):
    """Cell count, worst setup and hold slack in ns, failing, unconstrained and tied endpoints of one corner."""
    sections = split_sections(report)
    paths = path_slacks(sections["paths"])
    rows = endpoints(sections["endpoints"])
    worst = {}
    for kind in ("max", "min"):
        slacks = [slack for path_type, slack in paths if path_type == kind]
        if not slacks:
            raise ReportError(f"report holds no {kind} path")
        worst[kind] = min(slacks)

    # the worst path must be the worst endpoint, or the listing missed a part of the design
    for kind, column in (("max", 1), ("min", 2)):
        timed = [row[column] for row in rows if math.isfinite(row[column])]
        if not timed:
            raise ReportError(f"no endpoint has a {kind} slack")
        if abs(min(timed) - worst[kind]) > ROUNDING:
            raise ReportError(f"worst {kind} path {worst[kind]} against worst endpoint {min(timed):.3f}")

    untimed = [row for row in rows if not (math.isfinite(row[1]) and math.isfinite(row[2]))]
    return {
        "cells": cell_count(stat),
        "setup_slack": worst["max"],
        "hold_slack": worst["min"],
        "setup_failing_endpoints": sum(row[1] < 0 for row in rows),
        "hold_failing_endpoints": sum(row[2] < 0 for row in rows),
        "unconstrained_endpoints": sum(not row[3] for row in untimed),
        "tied_endpoints": sum(row[3] for row in untimed),
        "endpoints": len(rows),
    }


def run_corner(corner, folder, rtl_list, sdc):
    folder.mkdir(parents=True, exist_ok=True)
    rtl_list = Path(rtl_list).resolve()
    files = [str(rtl_list.parent / name) for name in rtl_list.read_text().split()]
    environment = dict(os.environ, TMPDIR="/tmp", OUT=str(folder), RTL_FILES=" ".join(files),
                       PERIOD_PS=str(PERIOD_PS), SDC=str(Path(sdc).resolve()),
                       LIBERTY=str(Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
                                   / LIBERTY[corner]))
    for command, log in ((["yosys", "-q", "-l", str(folder / "yosys.log"), "-c", str(FLOW / "synth.tcl")], None),
                         (["sta", "-no_init", "-exit", str(FLOW / "sta.tcl")], folder / "sta.txt")):
        result = subprocess.run(command, env=environment, capture_output=True, text=True, timeout=1800)
        if log is not None:
            log.write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise ReportError(f"{command[0]} at {corner} ended with code {result.returncode}: "
                              f"{(result.stderr or result.stdout)[-2000:]}")
    return figures((folder / "sta.txt").read_text(), (folder / "stat.txt").read_text())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "timing"))
    parser.add_argument("--corners", nargs="+", default=list(LIBERTY), choices=list(LIBERTY))
    parser.add_argument("--rtl", default=str(ROOT / "rtl" / "rx_ctrl.f"))
    parser.add_argument("--sdc", default=str(FLOW / "rx_ctrl.sdc"))
    arguments = parser.parse_args(argv)
    for name in ("PDK_ROOT", "FLOW_HOME"):
        if name not in os.environ:
            print(f"{name} is not set", file=sys.stderr)
            return 1
    failed = False
    for corner in arguments.corners:
        try:
            result = run_corner(corner, Path(arguments.out).resolve() / corner, arguments.rtl, arguments.sdc)
        except (ReportError, OSError, subprocess.TimeoutExpired) as error:
            print(f"{corner}: {error}", file=sys.stderr)
            failed = True
            continue
        for name, value in result.items():
            text = f"{value:.3f}" if isinstance(value, float) else str(value)
            print(f"{name}_{corner} = {text}", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
