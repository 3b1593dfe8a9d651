"""Each block's shortest bench at the crossed corners next to the sign-off corners, and the table of results."""

import argparse
import contextlib
import json
import os
import re
import subprocess
import sys
import tomllib
from fnmatch import fnmatchcase as fnmatch
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from drupa4 import cores, kit  # noqa: E402

CONFIG = ROOT / "signoff" / "drupa4.toml"
BUILD = ROOT / "build" / "crossed"
DOCUMENT = ROOT / "doc" / "crossed_corners.rst"
COMMAND = "make crossed"
SIGNOFF_CORNERS = tuple(kit.CORNERS)
CROSSINGS = ("ss_cold", "ff_hot", "ss_rlow", "ff_rhigh")
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)")


class CrossedError(RuntimeError):
    pass


@dataclass(frozen=True)
class Bench:
    block: str
    name: str
    deck: str = ""
    script: tuple = ()
    shown: tuple = ()
    signoff: str = ""
    held: tuple = ()
    checks: tuple = ()


# checks are the bench's own bounds as (name or pattern, min, max): wrong decisions and symbols, timing slacks
BENCHES = (
    Bench("rx_term", "rx_term_pad", deck="benches/blocks/rx_term_pad.sp",
          shown=("vtt_fraction", "leg_ohm", "pad_ff", "loaded_pad_ff")),
    Bench("ctle", "ctle", deck="benches/ctle.sp", signoff="ctle",
          shown=("vtt_v", "out_cm_v", "gain_dc_db", "boost_low_db", "boost_top_db", "mute_db", "level_ratio",
                 "dc_gain_outer_db", "ctle_supply_ma", "bias_supply_ma", "term_supply_ma")),
    Bench("bias", "bias_startup", deck="benches/blocks/bias_startup.sp",
          shown=("core_at_2us_ua", "startup_error_pct", "kick_overshoot_pct", "outp_at_2us_v")),
    Bench("clkbuf", "clkbuf_timing", script=("benches/blocks/clkbuf_timing.py",)),
    Bench("tspc, decoder, demux4", "demux4_path", script=("benches/blocks/demux4_path.py",),
          checks=(("symbol_errors", None, 0), ("err_mismatches", None, 0), ("symbols", 80, None),
                  ("*_slack_ps", 0, None))),
    Bench("integ", "integ_op", script=("benches/integ_op.py",), signoff="integ_op",
          shown=tuple(f"{setting}_margin_{device}_mv" for setting in ("topcode", "toplevel")
                      for device in ("inp", "inn", "tailp", "tailn", "cascodep", "cascoden"))
          + ("topcode_droop_mv", "toplevel_droop_mv", "margin_min_mv")),
    Bench("strongarm, srlatch", "slicer_decision", script=("benches/blocks/slicer_decision.py",)),
    Bench("tdac, dacbias", "tdac_retime", script=("benches/tdac_retime.py",), signoff="retime",
          checks=(("window_decision_changes", None, 0), ("segment_window_decision_changes", None, 0))),
    Bench("tdac, dacbias", "tdac_threshold",
          script=("benches/blocks/tdac_threshold.py", "--codes", "255", "-256"),
          signoff="dac", held=("span_pos_mv", "span_neg_mv")),
)


def bench_named(name):
    for bench in BENCHES:
        if bench.name == name:
            return bench
    raise CrossedError(f"no bench {name} (benches are {', '.join(bench.name for bench in BENCHES)})")


def parse_figures(text):
    """Every `name = number` line; a name printed twice keeps its last value."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            found[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            continue
    return found


def strip_corner(figures, corner):
    """Figures of a bench that prefixes each name with its corner, under their plain names."""
    prefix = f"{corner}_"
    return {name[len(prefix):] if name.startswith(prefix) else name: value for name, value in figures.items()}


def cells(config=CONFIG):
    """The schematic file of every cell the sign-off configuration lists."""
    data = tomllib.loads(Path(config).read_text())
    pattern = data["library"]["schematic"]
    files = [ROOT / pattern.format(cell=cell["name"]) for cell in data.get("cell", [])]
    if not files:
        raise CrossedError(f"{config} lists no cells")
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise CrossedError(f"no schematic {', '.join(missing)}")
    return files


def deck_text(path, corner):
    """A sign-off deck with the corner's models, temperature, vdd and every cell, as signoff feeds it."""
    lines = Path(path).read_text().splitlines()
    if not lines or not lines[0].strip():
        raise CrossedError(f"{path} has no title line")
    body = [line for line in lines[1:] if not line.lower().startswith((".include", ".lib"))]
    includes = [f".include {cell}" for cell in cells()]
    return "\n".join([lines[0], kit.header(corner).rstrip("\n"), *includes, *body, ""])


def run_process(command, folder, environment):
    """Run a command in folder; its output, exit status and CPU seconds, children included."""
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "output.txt", "w") as output:
        process = subprocess.Popen(command, cwd=folder, env=environment, stdout=output, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    return (folder / "output.txt").read_text(), process.returncode, usage.ru_utime + usage.ru_stime


def deck_errors(text):
    for line in text.splitlines():
        lowered = line.lower().strip()
        if lowered.startswith("error") or ("measure" in lowered and "failed" in lowered):
            return line.strip()
    return ""


def run_bench(bench, corner, base=BUILD):
    """One bench at one corner in its own folder; the record also goes to result.json there."""
    folder = base / corner / bench.name
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update(SPICE_USERINIT_DIR=str(ROOT / "drupa4" / "ngspice"), DRUPA4_SCRATCH=str(folder / "scratch"),
                       PYTHONPATH=str(ROOT))
    if bench.deck:
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "deck.sp").write_text(deck_text(ROOT / bench.deck, corner))
        command = ["ngspice", "-b", "deck.sp"]
    else:
        command = [sys.executable, str(ROOT / bench.script[0]), *bench.script[1:], "--corner", corner]
    # a script bench takes a slot for each of its own simulators, so holding one around it could
    # leave it waiting on its parent
    with cores.slot() if bench.deck else contextlib.nullcontext():
        text, status, seconds = run_process(command, folder, environment)
    error = ""
    if status != 0:
        tail = [line for line in text.splitlines() if line.strip()]
        error = f"exit {status}: {tail[-1] if tail else 'no output'}"
    elif bench.deck:
        error = deck_errors(text)
    figures = strip_corner(parse_figures(text), corner)
    if not error:
        required = [name for name, _, _ in bench.checks if not any(mark in name for mark in "*?[")]
        missing = [name for name in bench.shown + tuple(required) if name not in figures]
        if missing:
            error = f"no value for {', '.join(missing)}"
        elif not figures:
            error = "the bench printed no figure"
    record = {"bench": bench.name, "corner": corner, "command": command, "cpu_s": round(seconds, 1),
              "error": error, "figures": figures}
    (folder / "result.json").write_text(json.dumps(record, indent=1))
    return record


def load_results(base=BUILD):
    """The stored record of every bench and corner that has one."""
    results = {}
    for path in sorted(Path(base).glob("*/*/result.json")):
        record = json.loads(path.read_text())
        for key in ("bench", "corner", "cpu_s", "error", "figures"):
            if key not in record:
                raise CrossedError(f"{path} holds no {key}")
        results[record["bench"], record["corner"]] = record
    return results


def signoff_limits(config=CONFIG):
    """Rows of the sign-off configuration and its included limits, by figure: min, max and corners."""
    data = tomllib.loads(Path(config).read_text())
    rows = list(data.get("spec", []))
    if "include" in data:
        rows += tomllib.loads((ROOT / data["include"]).read_text()).get("spec", [])
    limits = {}
    for row in rows:
        if row.get("stretch") or row.get("samples"):
            continue
        limits.setdefault(row["figure"], set()).add((row.get("min"), row.get("max"), tuple(row.get("corners", ()))))
    # a row at some corners adds nothing to the same bounds held at every corner
    return {figure: sorted((item for item in items if not item[2] or (item[0], item[1], ()) not in items),
                           key=repr)
            for figure, items in limits.items()}


def applies(corners, corner):
    """A row held at some sign-off corners holds at the crossings of the same transistor corner."""
    if not corners:
        return True
    return kit.corner_named(corner).process in {kit.corner_named(name).process for name in corners}


def verdict(value, low, high):
    if value is None:
        raise CrossedError("no value to judge")
    return (low is None or value >= low) and (high is None or value <= high)


def limit_text(low, high, corners):
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif low is not None:
        text = f"at least {low:g}"
    else:
        text = f"at most {high:g}"
    return f"{text} ({', '.join(corners)})" if corners else text


def value_text(value):
    if value == int(value) and abs(value) < 1e6:
        return f"{int(value)}"
    return f"{value:.4g}"


def table_rows(results, corners, limits):
    """Rows of the table and the list of misses: one row per figure of each bench."""
    rows, misses = [], []
    for bench in BENCHES:
        runs = {corner: results.get((bench.name, corner)) for corner in corners}
        names = list(bench.shown) + [name for name, _, _ in bench.checks
                                     if name not in bench.shown and not any(mark in name for mark in "*?[")]
        if not bench.shown:
            seen = []
            for record in runs.values():
                if record and not record["error"]:
                    seen += [name for name in record["figures"] if name not in seen and name not in names]
            names += [name for name in seen if name != "cpu_s"]
        for name in names:
            held = []
            if bench.signoff and (not bench.held or name in bench.held):
                held = limits.get(f"{bench.signoff}.{name}", [])
            if not held:
                held = [(low, high, ()) for pattern, low, high in bench.checks if fnmatch(name, pattern)][:1]
            cells_of_row = []
            for corner in corners:
                record = runs[corner]
                if record is None:
                    cells_of_row.append("not run")
                    continue
                if record["error"]:
                    cells_of_row.append("fail")
                    continue
                value = record["figures"].get(name)
                if value is None:
                    cells_of_row.append("none")
                    misses.append((bench, corner, name, "printed no value"))
                    continue
                text = value_text(value)
                for low, high, only in held:
                    if applies(only, corner) and not verdict(value, low, high):
                        text += " miss"
                        misses.append((bench, corner, name, f"{text[:-5]} against {limit_text(low, high, only)}"))
                        break
                cells_of_row.append(text)
            limit = "; ".join(limit_text(*row) for row in held) or "none"
            rows.append([bench.block, bench.name, name, limit, *cells_of_row])
        cpu = [value_text(runs[corner]["cpu_s"]) if runs[corner] else "not run" for corner in corners]
        rows.append([bench.block, bench.name, "CPU seconds", "none", *cpu])
        for corner in corners:
            record = runs[corner]
            if record and record["error"]:
                misses.append((bench, corner, "run", record["error"]))
    return rows, misses


def simple_table(header, rows):
    """A reStructuredText simple table; no cell may be empty."""
    rows = [[str(cell) for cell in row] for row in [header, *rows]]
    if any(not cell.strip() for row in rows for cell in row):
        raise CrossedError("a simple table cannot hold an empty cell")
    widths = [max(len(row[column]) for row in rows) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(rows[0], widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows[1:]]
    return lines + [rule]


def document(results, corners=SIGNOFF_CORNERS + CROSSINGS, limits=None):
    limits = signoff_limits() if limits is None else limits
    rows, misses = table_rows(results, corners, limits)
    definitions = []
    for name in corners:
        corner = kit.corner_named(name)
        passives = "typical" if corner.res == "nom" else corner.res
        kind = "sign-off" if name in SIGNOFF_CORNERS else "crossed"
        definitions.append([name, kind, corner.process, f"{corner.vdd:g}", f"{corner.temp:g}", passives])
    lines = [
        f".. Generated by `{COMMAND}` (python3 benches/blocks/crossed.py). Do not edit.",
        "",
        "Crossed corners",
        "===============",
        "",
        "The sign-off corners pair slow transistors with low supply, high temperature and high R and C, and fast",
        "transistors with high supply, low temperature and low R and C. The specification's ranges also allow the",
        "crossings below, at which each block's shortest bench is run once outside CI. Every figure comes from the",
        "schematic (hand-written SPICE with estimated wire loads) in ngspice.",
        "",
        *simple_table(["corner", "kind", "transistors", "VDD (V)", "temperature (C)", "R and C"], definitions),
        "",
        "Results",
        "-------",
        "",
        "Each block is run on the shortest of its benches that exercises its function and its sign-off rows.",
        "A limit is the sign-off row on the figure, and the spans of tdac_threshold are held to the rows of the",
        "dac bench, which measures the same thresholds. A row held at named sign-off corners is also held at the",
        "crossings of the same transistor corner. Counts of wrong decisions or symbols are held at 0 and timing",
        "slacks at 0 or more. A value marked miss is outside its limit, fail means that the run stopped with an",
        "error, and not run means that build/crossed holds no run of that bench at that corner. Each cell is the",
        "latest run in build/crossed.",
        "",
        *simple_table(["block", "bench", "figure", "limit", *corners], rows),
        "",
        "Misses",
        "------",
        "",
    ]
    if misses:
        lines += [f"- {bench.block}, {bench.name} at {corner}, {name}: {detail}"
                  for bench, corner, name, detail in misses]
    else:
        lines.append("No figure missed its limit and every run completed.")
    return "\n".join(lines) + "\n", misses


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--benches", nargs="+", default=[bench.name for bench in BENCHES])
    parser.add_argument("--corners", nargs="+", default=list(SIGNOFF_CORNERS + CROSSINGS),
                        choices=list(SIGNOFF_CORNERS) + list(kit.CROSSED))
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    parser.add_argument("--deck", help="run one sign-off deck at --corner and print its figures")
    parser.add_argument("--corner", default="tt", choices=list(SIGNOFF_CORNERS) + list(kit.CROSSED))
    parser.add_argument("--table-only", action="store_true", help="write the table from the stored runs")
    arguments = parser.parse_args(argv)

    if arguments.deck:
        name = Path(arguments.deck).stem
        bench = Bench("", name, deck=str(Path(arguments.deck).resolve().relative_to(ROOT)))
        record = run_bench(bench, arguments.corner, BUILD / "decks")
        for figure, value in record["figures"].items():
            print(f"{figure} = {value:g}")
        print(f"cpu_s = {record['cpu_s']}")
        if record["error"]:
            print(f"{name} at {arguments.corner}: {record['error']}", file=sys.stderr)
            return 1
        return 0

    if not arguments.table_only:
        plan = [(bench_named(name), corner) for name in arguments.benches for corner in arguments.corners]
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            for record in pool.map(lambda item: run_bench(*item), plan):
                state = record["error"] or "done"
                print(f"{record['bench']} {record['corner']}: {state}, {record['cpu_s']} CPU s", flush=True)

    text, misses = document(load_results())
    DOCUMENT.write_text(text)
    print(f"{DOCUMENT.relative_to(ROOT)}: {len(misses)} misses")
    return 0


if __name__ == "__main__":
    sys.exit(main())
