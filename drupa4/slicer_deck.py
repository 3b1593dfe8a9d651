"""Decks, runs and flip-point searches shared by the slicer channel benches."""

import os
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

from drupa4 import cores, kit, lane, tdac

CORNERS = ("tt", "ss", "ff")
CHOICES = CORNERS + tuple(kit.CROSSED)
LEAVES = ("integ", "tdac", "dacbias", "strongarm", "srlatch", "tspc")
PARENTS = ("slicer", "quad_channel", "quad")
PERIOD = 1e-9
START = 0.2e-9
EDGE = 50e-12
SA_DELAY = 40e-12
RESET_DELAY = 40e-12
SOURCE_OHMS = 500
# position of the driven channel in quad_channel's quad, and the reference of its idle channels
DRIVEN = "mid"
IDLE_UNIT = 7
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)")


class BenchError(RuntimeError):
    pass


def vdd_of(corner):
    return kit.corner_named(corner).vdd


def scratch(name):
    base = os.environ.get("SIGNOFF_DIR") or os.environ.get("DRUPA4_SCRATCH", "/tmp/drupa4-slicer")
    folder = Path(base) / name
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def models(corner):
    """The corner's models: signoff's header when it runs the bench, the kit's otherwise."""
    if "SIGNOFF_HEADER" in os.environ:
        return f".include {os.environ['SIGNOFF_HEADER']}"
    return kit.header(corner)


def includes():
    if "SIGNOFF_NETLIST" in os.environ:
        leaves = [f".include {os.environ['SIGNOFF_NETLIST']}"]
    else:
        leaves = [f".include {ROOT / 'spice' / cell}.spice" for cell in LEAVES]
    # The parents come last because ngspice keeps the first definition of a subcircuit, so a
    # drawn quad in signoff's netlist replaces the one in spice/ with only a warning.
    return "\n".join(leaves + [f".include {ROOT / 'spice' / cell}.spice" for cell in PARENTS])


def step_options():
    """The lane's integration method, solver and charge tolerance, as an .options line.

    The lane's reltol of 2e-3 is left out: the slicer benches were checked against the lane's
    options at ngspice's default reltol, and the dac decks moved by a bracket at 2e-3.
    """
    plan = lane.Plan
    return f".options method={plan.method} {plan.solver} chgtol={plan.chgtol:.3e}"


def transient(stop):
    """A tran line with the lane's first step and step ceiling."""
    return f"tran {lane.Plan.tstep:.3g} {stop:.6g} 0 {lane.Plan.maxstep:.3g}"


def run(deck, folder, name):
    """Run one deck in batch mode and return what ngspice printed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    result = cores.ngspice(folder, path.name)
    text = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(text)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode} on {path}")
    for line in text.splitlines():
        lowered = line.lower().strip()
        if lowered.startswith("error") or ("measure" in lowered and "failed" in lowered):
            raise BenchError(f"{path}: {line.strip()}")
    return text


def figures(text, names):
    """Values printed as `name = number` for every wanted name; the last print of a name wins."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1).lower() not in names:
            continue
        try:
            found[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            raise BenchError(f"figure {match.group(1)} is not a number: {line.strip()}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"ngspice printed no value for {', '.join(missing)}")
    return found


def poly_ratio(corner, folder):
    """Resistance of a res_high_po at the corner over its value at tt."""
    values = {}
    for name in ("tt", corner):
        deck = "\n".join([
            "poly resistor at one corner",
            kit.header(name),
            "vprobe probe 0 1",
            "xprobe probe 0 0 sky130_fd_pr__res_high_po_0p35 l=20",
            ".control", "op", "let resistance = -1 / i(vprobe)", "print resistance", ".endc", ".end", ""])
        values[name] = figures(run(deck, folder, f"poly_{name}"), ["resistance"])["resistance"]
    return values[corner] / values["tt"]


def bias_lines(corner, folder):
    """Bench stand-in for integ_bias: 40 uA at tt scaled as VDD/R_poly into the W = 4, L = 1 diode."""
    current = 40e-6 * vdd_of(corner) / 1.8 / poly_ratio(corner, folder)
    return "\n".join([
        f"ibias vdd_bench integ_bias {current:.6g}",
        "xbiasdiode integ_bias integ_bias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
    ])


def unit_lines(used):
    """dacbias with the references that no channel of the deck uses loaded like a tdac reference."""
    used = set(used) | {1}
    lines = ["xdacbias integ_bias iunit0 iunit1 iunit2 iunit3 iunit4 iunit5 iunit6 iunit7 vdd_dacbias 0 dacbias"]
    for k in range(8):
        if k not in used:
            lines.append(f"xspare{k} iunit{k} iunit{k} 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 m=44 mult=44 "
                         "ad=0.29 as=0.29 pd=2.58 ps=2.58")
    return "\n".join(lines)


def clock_lines(vdd, cycles):
    """ck, sa and rst of both phases from bench sources through 50 ohm with 50 ps edges.

    sa is ck inverted SA_DELAY later, as the integrator's steering switches open one local stage
    after ck falls, and rst falls RESET_DELAY after sa and rises just ahead of the next ck edge.
    """
    high = PERIOD / 2 - EDGE
    low = PERIOD / 2 - SA_DELAY - RESET_DELAY - 2 * EDGE
    lines = []
    for phase, shift in (("", 0.0), ("_odd", PERIOD / 2)):
        start = START + shift
        sa_start = start + PERIOD / 2 + SA_DELAY
        lines += [
            f"vck{phase} ck{phase}_source 0 pulse(0 {vdd} {start:.4g} {EDGE:.4g} {EDGE:.4g} {high:.4g} {PERIOD:.4g})",
            f"rck{phase} ck{phase}_source ck{phase} 50",
            f"vsa{phase} sa{phase}_source 0 pulse(0 {vdd} {sa_start:.4g} {EDGE:.4g} {EDGE:.4g} {high:.4g} {PERIOD:.4g})",
            f"rsa{phase} sa{phase}_source sa{phase} 50",
            f"vrst{phase} rst{phase}_source 0 pulse({vdd} 0 {sa_start + RESET_DELAY:.4g} {EDGE:.4g} "
            f"{EDGE:.4g} {low:.4g} {PERIOD:.4g})",
            f"rrst{phase} rst{phase}_source rst{phase} 50",
        ]
    return "\n".join(lines)


def window_end(cycle):
    """Time at which ck falls through VDD/2 at the end of a cycle's window."""
    return START + EDGE / 2 + PERIOD / 2 + cycle * PERIOD


def change_time(cycle):
    """Middle of the reset half before a cycle's window, where inputs and codes change."""
    return window_end(cycle - 1) + PERIOD / 4


def sample_time(cycle):
    """Just before the next StrongARM edge, where the SR latch holds the cycle's decision."""
    return window_end(cycle) + PERIOD - 0.1e-9


def staircase(times, values, rest):
    """PWL points that hold rest and step to each value at its time with a 50 ps edge."""
    points = [(0.0, rest)]
    level = rest
    for time, value in zip(times, values):
        points.append((time - EDGE / 2, level))
        points.append((time + EDGE / 2, value))
        level = value
    return " ".join(f"{time:.6g} {value:.6g}" for time, value in points)


def input_lines(corner, levels, cycles_from=1, prefix=""):
    """Differential input from a 500 ohm source at 0.62 VDD, one level a cycle, on nets prefix + inp and inn."""
    vdd = vdd_of(corner)
    common = 0.62 * vdd
    times = [change_time(cycles_from + n) for n in range(len(levels))]
    positive = [common + level / 2 for level in levels]
    negative = [common - level / 2 for level in levels]
    return "\n".join([
        f"v{prefix}inp {prefix}inp_source 0 pwl({staircase(times, positive, positive[0])})",
        f"r{prefix}inp {prefix}inp_source {prefix}inp {SOURCE_OHMS}",
        f"v{prefix}inn {prefix}inn_source 0 pwl({staircase(times, negative, negative[0])})",
        f"r{prefix}inn {prefix}inn_source {prefix}inn {SOURCE_OHMS}",
    ])


def line_levels(code):
    """The tdac's 20 line levels for a signed code, as 0 or 1; a code out of range is a bench error."""
    try:
        return tdac.line_levels(code)
    except (TypeError, ValueError) as fault:
        raise BenchError(str(fault)) from None


def code_lines(corner, prefix, codes, cycles_from=1, early=None):
    """CMOS tdac lines through 1 kohm, one code a cycle; early maps a line name to a lead time."""
    vdd = vdd_of(corner)
    early = early or {}
    unknown = sorted(set(early) - set(tdac.LINES))
    if unknown:
        raise BenchError(f"no tdac line {', '.join(map(str, unknown))}")
    levels = [line_levels(code) for code in codes]
    lines = []
    for k, line in enumerate(tdac.LINES):
        values = [level[k] * vdd for level in levels]
        times = [change_time(cycles_from + n) - early.get(line, 0.0) for n in range(len(codes))]
        lines.append(f"vline{prefix}{line} {prefix}{line}_source 0 pwl({staircase(times, values, values[0])})")
        lines.append(f"rline{prefix}{line} {prefix}{line}_source {prefix}{line} 1k")
    return "\n".join(lines)


def channel_lines(prefix, unit, phase="", inputs=("inp", "inn")):
    """One slicer channel built from its blocks, each block on its own bench supply, loaded by a TSPC."""
    codes = " ".join(tdac.port_names(prefix))
    ck, sa, rst = f"ck{phase}", f"sa{phase}", f"rst{phase}"
    inp, inn = inputs
    return "\n".join([
        f"x{prefix}integ {inp} {inn} {prefix}intp {prefix}intn {ck} {rst} {prefix}idacp {prefix}idacn integ_bias "
        "vdd_integ 0 integ",
        f"x{prefix}tdac {codes} {prefix}idacp {prefix}idacn iunit{unit} {ck} vdd_tdac 0 tdac",
        f"x{prefix}strongarm {prefix}intp {prefix}intn {prefix}outp {prefix}outn {sa} vdd_strongarm 0 strongarm",
        f"x{prefix}srlatch {prefix}outn {prefix}outp {prefix}q {prefix}qb vdd_srlatch 0 srlatch",
        f"x{prefix}load {prefix}q {ck} {prefix}next vdd_bench 0 tspc",
    ])


def quad_lines(prefix, unit, phase="", inputs=("inp", "inn")):
    """quad_channel: one channel of a quad with its tdac on reference unit, loaded by a TSPC.

    The quad's three other channels hold their codes from mirror units on reference IDLE_UNIT,
    which unit_lines loads like a tdac reference because no tdac of the deck takes it.
    """
    if unit == IDLE_UNIT or not 0 <= unit < 8:
        raise BenchError(f"reference {unit} cannot feed a driven tdac")
    codes = " ".join(tdac.port_names(prefix))
    ck, sa, rst = f"ck{phase}", f"sa{phase}", f"rst{phase}"
    inp, inn = inputs
    return "\n".join([
        f"x{prefix}channel {inp} {inn} {ck} {sa} {rst} integ_bias iunit{unit} iunit{IDLE_UNIT} {codes} {prefix}q "
        "vdd_slicer 0 quad_channel",
        f"x{prefix}load {prefix}q {ck} {prefix}next vdd_bench 0 tspc",
    ])


def inner(prefix, net):
    """Name of a net of the driven channel inside the quad of the quad_channel named by prefix."""
    return f"x{prefix}channel.xquad.{net}_{DRIVEN}"


def partner_lines(corner):
    """A channel of the other phase on the same inputs and bias, its code at 0, so the bias sees both phases."""
    return "\n".join([
        code_lines(corner, "o", [0]),
        channel_lines("o", 1, "_odd").replace("vdd_integ", "vdd_bench").replace("vdd_tdac", "vdd_bench")
        .replace("vdd_strongarm", "vdd_bench").replace("vdd_srlatch", "vdd_bench"),
    ])


def supply_lines(vdd):
    return "\n".join(f"v{name} {name} 0 {vdd}" for name in
                     ("vdd_bench", "vdd_integ", "vdd_tdac", "vdd_dacbias", "vdd_strongarm", "vdd_srlatch",
                      "vdd_slicer"))


def decisions(text, prefix, cycles):
    """Decision of each listed cycle from the printed q samples, as 0 or 1."""
    names = [f"{prefix}q{cycle}" for cycle in cycles]
    values = figures(text, names)
    return [decision(values[name], text_vdd(text)) for name in names]


def text_vdd(text):
    return figures(text, ["vdd_level"])["vdd_level"]


def decision(value, vdd):
    """A q sample read as a logic level; a sample between the rails is an error."""
    if value > 0.8 * vdd:
        return 1
    if value < 0.2 * vdd:
        return 0
    raise BenchError(f"q sample {value:.3f} V is not a logic level at VDD = {vdd} V")


def flip_bracket(levels, outcomes, tolerance=0.0):
    """Highest level decided 0 and lowest decided 1, the decisions rising with the level.

    Decisions that disagree with their neighbours over a band no wider than tolerance are
    taken as the width of the flip itself, and that band is returned; a wider reversal is an error.
    """
    if len(levels) != len(outcomes) or not levels:
        raise BenchError("levels and decisions do not pair up")
    pairs = sorted(zip(levels, outcomes))
    zeros = [level for level, outcome in pairs if outcome == 0]
    ones = [level for level, outcome in pairs if outcome == 1]
    if not zeros:
        raise BenchError(f"every level from {pairs[0][0]:.6g} V was decided 1")
    if not ones:
        raise BenchError(f"every level up to {pairs[-1][0]:.6g} V was decided 0")
    low, high = max(zeros), min(ones)
    if low > high:
        if low - high > tolerance:
            raise BenchError(f"decisions are not monotonic: 0 at {low:.6g} V, 1 at {high:.6g} V")
        low, high = high, low
    return low, high


def spread(low, high, count):
    """count levels strictly inside (low, high), evenly spaced."""
    if not high > low or count < 1:
        raise BenchError("an empty bracket cannot be refined")
    step = (high - low) / (count + 1)
    return [low + step * (n + 1) for n in range(count)]


def sample_lines(prefix, cycles):
    return "\n".join(f"meas tran {prefix}q{cycle} find v({prefix}q) at={sample_time(cycle):.6g}"
                     for cycle in cycles)


def deck(corner, title, body, control):
    return "\n".join([
        title,
        models(corner),
        includes(),
        supply_lines(vdd_of(corner)),
        body,
        ".control",
        f"let vdd_level = {vdd_of(corner)}",
        "print vdd_level",
        control,
        ".endc",
        ".end",
        "",
    ])


def lsb(vdd):
    """Nominal LSB at the slicer input: 2.17 mV at 1.8 V, following VDD through dacbias."""
    return 2.17e-3 * vdd / 1.8


def guess(code, vdd):
    """Nominal threshold of a code, half an LSB above zero at code 0."""
    return (code + 0.5) * lsb(vdd)


def search(simulate, starts, half_width, rounds, count, tolerance=0.0):
    """Flip point of each key by repeated staircases, starting around its start value.

    simulate maps {key: levels} to {key: decisions}. The first staircase of a key runs
    from start - half_width to start + half_width; when it holds no flip it is moved
    beyond its decided end and widened three times, at most twice. Each later round
    places count levels inside the bracket. Returns {key: (low, high)}.
    """
    brackets = {key: (start - half_width, start + half_width) for key, start in starts.items()}
    found = {key: False for key in starts}
    moves = {key: 0 for key in starts}
    refined = {key: 0 for key in starts}
    while not all(found[key] and refined[key] >= rounds - 1 for key in starts):
        plan = {}
        for key in starts:
            low, high = brackets[key]
            if not found[key]:
                plan[key] = [low] + spread(low, high, count - 2) + [high]
            elif refined[key] < rounds - 1:
                plan[key] = spread(low, high, count)
        outcomes = simulate(plan)
        for key, levels in plan.items():
            results = list(outcomes[key])
            if len(results) != len(levels):
                raise BenchError(f"{key}: {len(levels)} levels but {len(results)} decisions")
            if found[key]:
                low, high = brackets[key]
                brackets[key] = flip_bracket([low] + levels + [high], [0] + results + [1], tolerance)
                refined[key] += 1
            elif all(results) or not any(results):
                moves[key] += 1
                if moves[key] > 2:
                    raise BenchError(f"{key}: no flip between {levels[0]:.6g} and {levels[-1]:.6g} V")
                width = 3 * (levels[-1] - levels[0])
                edge = levels[0] if all(results) else levels[-1]
                brackets[key] = (edge - width, edge) if all(results) else (edge, edge + width)
            else:
                brackets[key] = flip_bracket(levels, results, tolerance)
                found[key] = True
    return brackets


def read_columns(path, count):
    """Time and count signals from an ngspice wrdata file (time, value pairs for each signal)."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * count:
            raise BenchError(f"{path}:{number}: expected {2 * count} columns, found {len(fields)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise BenchError(f"{path}:{number}: not a number in {line.strip()}") from None
    if len(rows) < 2:
        raise BenchError(f"{path} holds no waveform")
    times = [row[0] for row in rows]
    return times, [[row[2 * k + 1] for row in rows] for k in range(count)]


def first_crossing(times, values, level, start, stop):
    """Time at which values first crosses level inside [start, stop], by linear interpolation."""
    for k in range(1, len(times)):
        if times[k] < start or times[k - 1] > stop:
            continue
        before, after = values[k - 1] - level, values[k] - level
        if before == 0:
            return times[k - 1]
        if before * after < 0:
            return times[k - 1] + (times[k] - times[k - 1]) * before / (before - after)
    return None


def crossing_delays(times, reference, signal, level, windows):
    """For each (start, stop) window, the delay from the reference rising through level to the signal crossing it.

    A window in which either edge is missing is an error.
    """
    delays = []
    for start, stop in windows:
        edge = first_crossing(times, reference, level, start, stop)
        if edge is None:
            raise BenchError(f"no reference edge between {start:.4g} and {stop:.4g} s")
        response = first_crossing(times, signal, level, edge, stop)
        if response is None:
            raise BenchError(f"the signal does not cross {level:g} V between {edge:.4g} and {stop:.4g} s")
        delays.append(response - edge)
    return delays
