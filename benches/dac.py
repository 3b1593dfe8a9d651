"""Threshold of a slicer channel's DAC at the slicer input over all 512 codes, static and clocked.

A clocked threshold is a flip point, bracketed by staircases of input levels at which the channel
holds the code and decides 0 below and 1 above. The static thresholds refer the DAC's differential
current in a dc sweep of the code to the input through a transfer fitted to the clocked ones. A
mismatch sample sweeps only the codes that fix each unit group's current, and adds the groups up
for the other codes. Its clocked codes are bisected in one transient, whose input follows the
decisions through external sources in the ngspice shared library.
"""

import argparse
import dataclasses
import functools
import os
import resource
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import offset  # noqa: E402
from drupa4 import cores, slicer_deck as bench, tdac  # noqa: E402

SEGMENT = 32
LSB_CODES = (-33, 33)
NEAR_CODES = (0, -1, 33, -33)
FAR_CODES = (255, -256)
WARMUP = 12
SETTLE = 6
SETTLE_FAR = 8
STAIRCASE = 8
# about three times the start's error at +-33 codes for an LSB 10% off nominal
NEAR_HALF_WIDTH = 10e-3
NEAR_ROUNDS = 2
# The integrator's transfer bends at the ends of the range, which puts the end codes' thresholds
# 6 to 9% beyond the line through the clocked +-33 codes at the three corners.
FAR_BEND = 1.075
FAR_SPREAD = 0.05
FAR_ROUNDS = 2
# twice the trim range, so that an offset beyond it is still measured; 0.125 mV after 11 halvings
OFFSET_HALF_WIDTH = 128e-3
OFFSET_STEPS = 11
# wide enough for an LSB 20% off nominal at +-33 codes; 0.25 mV after 7 halvings
SAMPLE_HALF_WIDTH = 16e-3
NEAR_STEPS = 7
# the flip of a channel moves by up to about 0.1 mV with its recent decisions
FLIP_HYSTERESIS = 0.2e-3
DRIFT_LIMIT = 0.1e-3
# A window keeps about 1% of the integrated difference of the window before it, and a decision taken
# just at the flip leaves the next window up to 0.15 mV lower at ss. The window ahead of a readout
# therefore sits this far under it, where its decision is clear, and not tens of mV away.
CONDITION_DEPTH = 4e-3
# The unit groups' currents add up to within 0.05 LSB of every measured code at ff, and a miss of a
# quarter LSB cannot turn a step of one LSB around.
SUPERPOSITION_LIMIT = 0.25
HOLD_DROOP = 0.25
UNITS = (0, 2, 3, 4, 5, 6, 7)


@dataclasses.dataclass(frozen=True)
class Pace:
    """Settling windows of a clocked run."""

    warmup: int
    settle: int
    settle_far: int


NOMINAL_PACE = Pace(WARMUP, SETTLE, SETTLE_FAR)
# After a change of up to 66 codes the integrated difference was 0.35 mV from its final value in the
# third window at ss and within 0.04 mV in the second at ff, so the samples settle for five windows,
# and they warm up for as many: sample 2 at ss settled within 0.001 mV in the third window.
# Keep the other phase's idle clocks: without their breakpoints the flips at +-33 codes moved by 1 to 2 mV.
SAMPLE_PACE = Pace(5, 5, 5)


class Window:
    """One integrating window: its code, input level, decision, and its integrated difference at the StrongARM edge."""

    def __init__(self, code, level, difference, decision, readout):
        self.code = code
        self.level = level
        self.difference = difference
        self.decision = decision
        self.readout = readout


def boundary_pairs():
    """Adjacent codes across every thermometer segment boundary, the midscale carry -1 to 0 included."""
    return [(upper - 257, upper - 256) for upper in range(SEGMENT, 512, SEGMENT)]


# static deck

@functools.lru_cache(maxsize=None)
def bias(corner, folder):
    return bench.bias_lines(corner, folder)


def fixed_lines(corner, folder, copies):
    """Bias and dacbias, every reference a channel does not use loaded like a tdac reference."""
    # unit_lines leaves iunit1 to the other phase's channel, which these decks do not hold
    partner = bench.unit_lines([]).splitlines()[-1].replace("spare7 iunit7 iunit7", "spare1 iunit1 iunit1")
    return [bias(corner, folder), bench.unit_lines(UNITS[:copies]), partner]


def static_deck(corner, folder, copies, codes=None):
    """The first channel's tdac and an integrator held in the window, with the code swept.

    Every word is swept in order unless codes lists the signed codes to visit. The tdac is the
    first device of the clocked decks' quad_channel, so under mismatch the static tdac is the
    clocked deck's first tdac. Its integrator is one of its own, outside a quad, because the
    integrating nodes are held on sources.
    """
    vdd = bench.vdd_of(corner)
    hold = vdd - HOLD_DROOP
    common = 0.62 * vdd
    pins = " ".join(tdac.port_names("s"))
    lines = fixed_lines(corner, folder, copies) + [
        f"xc0tdac {pins} sidacp sidacn iunit{UNITS[0]} latch vdd_tdac 0 tdac",
        "xc0integ sinp sinn sintp sintn ck rst sidacp sidacn integ_bias vdd_integ 0 integ",
        f"vholdp sintp 0 {hold:.6g}",
        f"vholdn sintn 0 {hold:.6g}",
        f"vinp sinp 0 {common:.6g}",
        f"vinn sinn 0 {common:.6g}",
        f"vck ck 0 {vdd:.6g}",
        f"vrst rst 0 {vdd:.6g}",
        "vlatch latch 0 0",
    ]
    if codes is None:
        lines.append("vword word 0 0")
        sweep = "dc vword 0 511 1"
        record = "i(vholdp) i(vholdn)"
        swept = [word - 512 if word >= 256 else word for word in range(512)]
        variable = "word"
    else:
        table = ", ".join(f"{index}, {code & 0x1FF}" for index, code in enumerate(codes))
        lines.append("vindex index 0 0")
        lines.append(f"bword word 0 v = pwl(v(index), {table})")
        sweep = f"dc vindex 0 {len(codes) - 1} 1"
        record = "v(word) i(vholdp) i(vholdn)"
        swept = list(codes)
        variable = "index"
    lines += swept_lines(vdd, variable, swept)
    control = "\n".join([sweep, f"wrdata static_codes.txt {record}"])
    return bench.deck(corner, "dac static currents", "\n".join(lines), control)


def step_points(values):
    """Points of a pwl over the indices 0, 1, 2 ... that meets every value at its index, kept to the steps."""
    points = [(0, values[0])]
    for index in range(1, len(values)):
        if values[index] != values[index - 1]:
            if points[-1][0] != index - 1:
                points.append((index - 1, values[index - 1]))
            points.append((index, values[index]))
    last = max(len(values) - 1, 1)
    if points[-1][0] != last:
        points.append((last, values[-1]))
    return points


def swept_lines(vdd, variable, codes):
    """The tdac lines s<line> through 1 kohm, at the levels of codes[n] while v(variable) is n."""
    levels = [bench.line_levels(code) for code in codes]
    lines = []
    for k, line in enumerate(tdac.LINES):
        points = step_points([level[k] for level in levels])
        table = ", ".join(f"{index}, {vdd * level:.6g}" for index, level in points)
        lines.append(f"bline{line} s{line}_source 0 v = pwl(v({variable}), {table})")
        lines.append(f"rline{line} s{line}_source s{line} 1k")
    return lines


def static_currents(corner, folder, copies):
    """Differential DAC current into the integrating nodes at every signed code, in amperes."""
    bench.run(static_deck(corner, folder, copies), folder, "static")
    words, columns = bench.read_columns(folder / "static_codes.txt", 2)
    return currents_by_code(words, columns[0], columns[1])


def currents_by_code(words, positive, negative):
    if len(words) != 512:
        raise bench.BenchError(f"the code sweep holds {len(words)} points, not 512")
    currents = {}
    for value, into_positive, into_negative in zip(words, positive, negative):
        index = int(round(value))
        if abs(value - index) > 1e-6 or not 0 <= index < 512:
            raise bench.BenchError(f"sweep point {value} is not a code word")
        code = index - 512 if index >= 256 else index
        currents[code] = into_positive - into_negative
    if len(currents) != 512:
        raise bench.BenchError("the code sweep repeats a word")
    return currents


BOTTOM = -256


def group_codes():
    """The lowest code, each binary unit alone above it, and each segment's first code."""
    return [BOTTOM, *(BOTTOM + (1 << bit) for bit in range(5)), *(BOTTOM + SEGMENT * k for k in range(1, 16))]


def static_points():
    """Signed codes that fix every code's static current by superposition, each unit group on its own.

    The group codes, the code below each segment and the clocked codes; the codes below a segment
    and the clocked codes also check the superposition.
    """
    below = {BOTTOM + SEGMENT * segment - 1 for segment in range(1, 16)}
    return sorted({*group_codes(), *below, *NEAR_CODES, *LSB_CODES, 255})


def listed_currents(codes, words, positive, negative):
    """Differential current at each listed signed code, the swept words checked against the list."""
    if len(words) != len(codes):
        raise bench.BenchError(f"the code sweep holds {len(words)} points, not {len(codes)}")
    currents = {}
    for code, word, into_positive, into_negative in zip(codes, words, positive, negative):
        if abs(word - (code & 0x1FF)) > 1e-6:
            raise bench.BenchError(f"the sweep set word {word} where code {code} was listed")
        currents[code] = into_positive - into_negative
    return currents


def superposed(measured):
    """Current of every signed code as the lowest word's plus the steps of the unit groups it turns.

    Returns the currents, measured codes keeping their own value, and the largest difference
    between a measured code and its superposition.
    """
    bottom = BOTTOM
    missing = [code for code in group_codes() if code not in measured]
    if missing:
        raise bench.BenchError(f"no static current for codes {missing[:4]}")
    binary = [measured[bottom + (1 << bit)] - measured[bottom] for bit in range(5)]
    segments = [measured[bottom + SEGMENT * k] - measured[bottom + SEGMENT * (k - 1)] for k in range(1, 16)]
    currents = {}
    for position in range(512):
        whole, rest = divmod(position, SEGMENT)
        currents[position + bottom] = (measured[bottom] + sum(segments[:whole])
                                   + sum(step for bit, step in enumerate(binary) if rest >> bit & 1))
    residual = max(abs(currents[code] - value) for code, value in measured.items())
    currents.update(measured)
    return currents, residual


def static_superposition(corner, folder, copies):
    """Currents of every code from a sweep of the static points, and the superposition's worst residual."""
    codes = static_points()
    bench.run(static_deck(corner, folder, copies, codes), folder, "static")
    _, columns = bench.read_columns(folder / "static_codes.txt", 3)
    return superposed(listed_currents(codes, *columns))


# clocked deck

def clocked_deck(corner, folder, plan):
    """plan maps each channel prefix to its windows as (code, level, readout) in time order."""
    vdd = bench.vdd_of(corner)
    count = max(len(windows) for windows in plan.values())
    lines = fixed_lines(corner, folder, len(plan))
    lines.append(bench.clock_lines(vdd, count + 1))
    for unit, (prefix, windows) in zip(UNITS, plan.items()):
        padded = windows + [windows[-1]] * (count - len(windows))
        lines.append(bench.input_lines(corner, [level for _, level, _ in padded], prefix=prefix))
        lines.append(bench.code_lines(corner, prefix, [code for code, _, _ in padded]))
        lines.append(bench.quad_lines(prefix, unit, inputs=(f"{prefix}inp", f"{prefix}inn")))
    measures = [bench.transient(bench.window_end(count) + bench.PERIOD)]
    lines.append(bench.step_options())
    for prefix, windows in plan.items():
        cycles = range(1, len(windows) + 1)
        measures.append(bench.sample_lines(prefix, cycles))
        for cycle in cycles:
            # integrated difference at the StrongARM edge
            time = bench.window_end(cycle)
            measures.append(f"meas tran {prefix}p_{cycle} find v({bench.inner(prefix, 'intp')}) at={time:.6g}")
            measures.append(f"meas tran {prefix}n_{cycle} find v({bench.inner(prefix, 'intn')}) at={time:.6g}")
    return bench.deck(corner, "dac clocked thresholds", "\n".join(lines), "\n".join(measures))


def clocked_windows(corner, folder, plan, name):
    text = bench.run(clocked_deck(corner, folder, plan), folder, name)
    results = {}
    for prefix, windows in plan.items():
        cycles = range(1, len(windows) + 1)
        held = bench.figures(text, [f"{prefix}{side}_{cycle}" for side in "pn" for cycle in cycles])
        decided = bench.decisions(text, prefix, cycles)
        results[prefix] = [
            Window(code, level, held[f"{prefix}p_{cycle}"] - held[f"{prefix}n_{cycle}"], decision, readout)
            for cycle, (code, level, readout), decision in zip(cycles, windows, decided)]
    return results


def schedule(levels, pace=NOMINAL_PACE):
    """Windows of one channel: warm-up, then for each code its settling windows and its levels.

    The first windows after a code change are off by up to tens of LSB while the DAC's gate line
    recovers, so at the nominal pace a code is read only from its seventh window, or its ninth
    after a jump of more than one segment.
    """
    windows = []
    previous = None
    for code, code_levels in levels.items():
        if previous is None:
            settle = pace.warmup
        else:
            settle = pace.settle if abs(code - previous) <= SEGMENT else pace.settle_far
        windows += [(code, code_levels[0], False)] * settle
        windows += [(code, level, True) for level in code_levels]
        previous = code
    return windows


class Channel:
    """The decided windows of one channel over its clocked runs."""

    def __init__(self, corner, folder, pace=NOMINAL_PACE):
        self.corner = corner
        self.folder = folder
        self.pace = pace
        self.runs = 0
        self.drift = 0.0

    def run(self, levels, settled=False):
        """One clocked run; with settled, a difference still moving between windows is an error."""
        self.runs += 1
        plan = {"c0": schedule(levels, self.pace)}
        windows = clocked_windows(self.corner, self.folder, plan, f"clocked{self.runs}")["c0"]
        if settled:
            self.drift = max(self.drift, settling_drift(windows))
            if self.drift > DRIFT_LIMIT:
                raise bench.BenchError(f"the integrated difference still moves by {self.drift * 1e3:.3f} mV from "
                                       "one window to the next at a steady code and input; the channel has not settled")
        return windows

    def decide(self, plan):
        """One settled run of the codes in plan order, each at its levels; their decisions by code."""
        windows = self.run(plan, settled=True)
        return {code: [window.decision for window in windows if window.readout and window.code == code]
                for code in plan}

    def flip_points(self, starts, half_width, rounds):
        """Flip point of each code by staircases of its own decisions, as {code: (volts, half width)}."""
        brackets = bench.search(self.decide, starts, half_width, rounds, STAIRCASE, FLIP_HYSTERESIS)
        return {code: (0.5 * (low + high), 0.5 * (high - low)) for code, (low, high) in brackets.items()}


def settling_drift(windows):
    """Largest change of the integrated difference between a settling window and the readout after it.

    A window's difference moves by up to 0.2 mV with the decision before it (ss), so where the
    two windows follow different decisions the last earlier pair at the same code and level that
    follows equal decisions is compared instead.
    """
    drift = 0.0
    for index in range(1, len(windows)):
        before, after = windows[index - 1], windows[index]
        if not (after.readout and not before.readout and (before.code, before.level) == (after.code, after.level)):
            continue
        pair = index
        while (pair >= 2 and windows[pair - 2].decision != windows[pair - 1].decision
               and (windows[pair - 2].code, windows[pair - 2].level) == (after.code, after.level)):
            pair -= 1
        drift = max(drift, abs(windows[pair].difference - windows[pair - 1].difference))
    return drift


# mismatch sample

class SampleSearch:
    """Code and input level of every window of a mismatch sample's one transient.

    Code 0 warms up and is bisected first, then each other code settles and is bisected in a
    bracket placed from code 0's flip point. A decision steers the window after next, so a
    bisection step is a readout window at the middle of the bracket and a conditioning window
    CONDITION_DEPTH under the lower of the two levels that the next readout can take. The settling
    windows sit that far under the bracket, where they decide 0 and show whether the code has
    settled, and one conditioning window follows them that far under the first readout.
    """

    def __init__(self, starts, pace=SAMPLE_PACE):
        if 0 not in starts:
            raise bench.BenchError("the search needs a start for code 0")
        self.starts = starts
        self.layout = []
        for code in [0, *(code for code in starts if code != 0)]:
            steps = OFFSET_STEPS if code == 0 else NEAR_STEPS
            self.layout += [(code, "settle")] * (pace.warmup if code == 0 else pace.settle)
            self.layout += [(code, "condition")] + [(code, "read"), (code, "condition")] * steps
        self.searches = {}
        self.levels = {}
        self.decisions = {}

    @property
    def codes(self):
        return [code for code, _ in self.layout]

    def record(self, index, decision):
        if index in self.decisions:
            raise bench.BenchError(f"window {index} was decided twice")
        if decision not in (0, 1):
            raise bench.BenchError(f"decision {decision!r} of window {index} is not 0 or 1")
        self.decisions[index] = decision

    def decided(self, index):
        if index not in self.decisions:
            raise bench.BenchError(f"window {index} is needed before it was decided")
        return self.decisions[index]

    def level(self, index):
        """Input level of a window, fixed when the window is first asked for."""
        if not 0 <= index < len(self.layout):
            raise bench.BenchError(f"window {index} lies outside the {len(self.layout)} windows of the search")
        if index not in self.levels:
            if index > 0 and index - 1 not in self.levels:
                self.level(index - 1)
            self.levels[index] = self._next(index)
        return self.levels[index]

    def _next(self, index):
        code, kind = self.layout[index]
        if code not in self.searches:
            if index > 0:
                self._close(index)
            steps = OFFSET_STEPS if code == 0 else NEAR_STEPS
            self.searches[code] = offset.Bisection(*self.bracket(code), steps)
        elif kind == "read" and self.layout[index - 2][1] == "read":
            self.searches[code].update(self.decided(index - 2))
        search = self.searches[code]
        if kind == "read":
            return search.level()
        if kind == "settle":
            return search.start[0] - CONDITION_DEPTH
        if search.taken == 0 and self.layout[index - 1][1] == "settle":
            return search.level() - CONDITION_DEPTH
        return 0.5 * (search.low + search.level()) - CONDITION_DEPTH

    def _close(self, index):
        """Last step of the code before window index, whose readout lies two windows back."""
        code, kind = self.layout[index - 2]
        if kind != "read":
            raise bench.BenchError(f"window {index - 2} is no readout")
        self.searches[code].update(self.decided(index - 2))

    def bracket(self, code):
        start = self.starts[code]
        if code == 0:
            return start - OFFSET_HALF_WIDTH, start + OFFSET_HALF_WIDTH
        zero, half = self.flip(0)
        middle = zero + start - self.starts[0]
        return middle - SAMPLE_HALF_WIDTH - half, middle + SAMPLE_HALF_WIDTH + half

    def flip(self, code):
        """Flip point and half width of a finished code."""
        search = self.searches.get(code)
        if search is None:
            raise bench.BenchError(f"code {code} was not searched")
        value = search.result()
        return value, 0.5 * (search.high - search.low)

    def finish(self):
        """Flip points of every code as {code: (volts, half width)}; every window must have been decided."""
        missing = [index for index in range(len(self.layout)) if index not in self.decisions]
        if missing:
            raise bench.BenchError(f"{len(missing)} windows were never decided, the first {missing[0]}")
        if len(self.levels) != len(self.layout):
            raise bench.BenchError("the search was not driven through every window")
        self._close(len(self.layout))
        return {code: self.flip(code) for code in self.searches}

    def drift(self, differences):
        """settling_drift of each code's settling windows, the last of them taken as the readout."""
        windows = []
        for index, (code, kind) in enumerate(self.layout):
            if kind != "settle":
                continue
            last = index + 1 == len(self.layout) or self.layout[index + 1][1] != "settle"
            windows.append(Window(code, self.levels[index], differences[index], self.decisions[index], last))
        return settling_drift(windows)


def sample_deck(corner, folder, codes):
    """The sample's channel with its code from PWL sources, one code a window, and its input from external sources."""
    lines = fixed_lines(corner, folder, 1)
    lines.append(bench.clock_lines(bench.vdd_of(corner), len(codes) + 1))
    for side in ("inp", "inn"):
        lines.append(f"vc0{side} c0{side}_source 0 dc 0 external")
        lines.append(f"rc0{side} c0{side}_source c0{side} {bench.SOURCE_OHMS}")
    lines.append(bench.code_lines(corner, "c0", codes))
    lines.append(bench.quad_lines("c0", UNITS[0], inputs=("c0inp", "c0inn")))
    lines.append(bench.step_options())
    return bench.deck(corner, "dac mismatch sample", "\n".join(lines), "")


def interpolated(before, after, moment):
    (early, first), (late, second) = before, after
    if not early <= moment <= late or late == early:
        raise bench.BenchError(f"{moment:.6g} s does not lie between {early:.6g} and {late:.6g} s")
    return first + (second - first) * (moment - early) / (late - early)


def write_trace(path, search, differences):
    """Code, kind, level, decision and integrated difference of every window reached."""
    lines = ["window code kind level_mv decision difference_mv"]
    for index, (code, kind) in enumerate(search.layout):
        if index not in search.levels:
            break
        decision = search.decisions.get(index, "-")
        difference = f"{differences[index] * 1e3:.4f}" if index < len(differences) else "-"
        lines.append(f"{index} {code} {kind} {search.levels[index] * 1e3:.4f} {decision} {difference}")
    Path(path).write_text("\n".join(lines) + "\n")


def sample_flips(corner, folder, starts):
    """Flip points of the codes in starts from one transient in the ngspice shared library.

    Returns {code: (volts, half width)}, the largest settling drift and the number of windows.
    """
    vdd = bench.vdd_of(corner)
    search = SampleSearch(starts)
    count = len(search.layout)
    changes = [0.0] + [bench.change_time(index + 1) for index in range(1, count)]
    samples = [bench.sample_time(index + 1) for index in range(count)]
    ends = [bench.window_end(index + 1) for index in range(count)]
    path = Path(folder) / "sample.sp"
    path.write_text(sample_deck(corner, folder, search.codes))
    common = 0.62 * vdd

    def source(sign):
        return lambda moment: common + sign * 0.5 * offset.edge_value(changes, search.level, moment)

    differences = []
    state = {"sample": 0, "last": None}

    def on_point(moment, values):
        q, positive, negative = values
        point = (moment, positive - negative)
        while len(differences) < count and moment >= ends[len(differences)]:
            differences.append(interpolated(state["last"], point, ends[len(differences)]))
        while state["sample"] < count and moment >= samples[state["sample"]]:
            search.record(state["sample"], bench.decision(q, vdd))
            state["sample"] += 1
        state["last"] = point

    session = offset.Session(Path(folder) / "sample.log")
    session.check_release()
    for line in (bench.ROOT / "drupa4" / "ngspice" / ".spiceinit").read_text().splitlines():
        if line.strip():
            session.command(line.strip())
    session.sources = {"vc0inp": source(1), "vc0inn": source(-1)}
    session.watch = ["c0q", bench.inner("c0", "intp"), bench.inner("c0", "intn")]
    session.on_point = on_point
    try:
        with cores.slot():
            session.command(f"source {path}")
            session.command(bench.transient(bench.window_end(count) + bench.PERIOD))
    finally:
        write_trace(Path(folder) / "sample_windows.txt", search, differences)
    if state["sample"] != count or len(differences) != count:
        raise bench.BenchError(f"the transient ended after {state['sample']} of {count} decisions")

    flips = search.finish()
    drift = search.drift(differences)
    if drift > DRIFT_LIMIT:
        raise bench.BenchError(f"the integrated difference still moves by {drift * 1e3:.3f} mV from one window "
                               "to the next at a steady code and input; the channel has not settled")
    return flips, drift, count


# every code

def transfer(currents, clocked, degree):
    """Polynomial of threshold against static DAC current through the clocked flip points."""
    codes = sorted(clocked)
    if len(codes) < degree + 2:
        raise bench.BenchError(f"{len(codes)} clocked codes cannot fit a transfer of degree {degree}")
    scale = max(abs(currents[code]) for code in codes)
    x = numpy.array([currents[code] / scale for code in codes])
    y = numpy.array([clocked[code] for code in codes])
    coefficients = numpy.polyfit(x, y, degree)
    residual = float(numpy.max(numpy.abs(numpy.polyval(coefficients, x) - y)))
    return (lambda current: float(numpy.polyval(coefficients, current / scale))), residual


def every_code(currents, clocked, degree):
    """Threshold of every signed code from its static current, and the fit's worst residual."""
    missing = [code for code in range(-256, 256) if code not in currents]
    if missing:
        raise bench.BenchError(f"no static current for codes {missing[:4]}")
    curve, residual = transfer(currents, clocked, degree)
    return {code: curve(currents[code]) for code in range(-256, 256)}, residual


def steps(thresholds, pairs=None):
    """Threshold step of each adjacent pair (low, high) present, in signed order by default."""
    if pairs is None:
        pairs = [(code, code + 1) for code in range(-256, 255)]
    found = {}
    for low, high in pairs:
        if low in thresholds and high in thresholds:
            found[(low, high)] = thresholds[high] - thresholds[low]
    if not found:
        raise bench.BenchError("no adjacent codes to form a step")
    return found


def reversed_steps(step_values):
    return {pair for pair, value in step_values.items() if value < 0}


def lsb(thresholds, low, high):
    if low not in thresholds or high not in thresholds:
        raise bench.BenchError(f"the LSB needs codes {low} and {high}")
    return (thresholds[high] - thresholds[low]) / (high - low)


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def show(name, value, digits=3):
    print(f"{name} = {value:.{digits}f}")


def predicted(currents, codes, vdd):
    """Thresholds that the static currents give at the nominal LSB, half an LSB above zero at code 0."""
    total = currents[255] - currents[-256]
    if total == 0:
        raise bench.BenchError("the static current does not change with the code")
    full_scale = bench.guess(255, vdd) - bench.guess(-256, vdd)
    middle = 0.5 * (currents[-1] + currents[0])
    return {code: (currents[code] - middle) / total * full_scale for code in codes}


def extrapolated(currents, clocked, codes):
    """Thresholds on the line through the clocked +-33 codes, moved to pass through code 0."""
    low, high = LSB_CODES
    if not clocked[high] > clocked[low]:
        raise bench.BenchError(f"the clocked threshold at code {high} is not above that at code {low}")
    slope = (clocked[high] - clocked[low]) / (currents[high] - currents[low])
    return {code: clocked[0] + slope * (currents[code] - currents[0]) for code in codes}


def nominal(corner, folder):
    vdd = bench.vdd_of(corner)
    currents = static_currents(corner, folder, 1)

    channel = Channel(corner, folder)
    measured = channel.flip_points(predicted(currents, NEAR_CODES, vdd), NEAR_HALF_WIDTH, NEAR_ROUNDS)
    near = {code: value for code, (value, _) in measured.items()}
    far = {code: near[0] + FAR_BEND * (value - near[0])
           for code, value in extrapolated(currents, near, FAR_CODES).items()}
    spread = FAR_SPREAD * max(abs(value) for value in far.values())
    measured.update(channel.flip_points(far, spread, FAR_ROUNDS))
    clocked = {code: value for code, (value, _) in measured.items()}
    static, residual = every_code(currents, clocked, 3)

    static_steps = steps(static)
    clocked_steps = steps(clocked, [(-1, 0)])
    reversals = reversed_steps(static_steps) | reversed_steps(clocked_steps)

    show("static_span_pos_mv", static[255] * 1e3, 2)
    show("static_span_neg_mv", -static[-256] * 1e3, 2)
    show("static_step_max_mv", max(abs(value) for value in static_steps.values()) * 1e3)
    show("static_step_min_mv", min(static_steps.values()) * 1e3)
    show("static_boundary_step_max_mv", max(abs(value) for value in steps(static, boundary_pairs()).values()) * 1e3)
    print(f"static_reversals = {len(reversed_steps(static_steps))}")
    show("static_fit_residual_mv", residual * 1e3, 4)
    show("clocked_span_pos_mv", clocked[255] * 1e3, 2)
    show("clocked_span_neg_mv", -clocked[-256] * 1e3, 2)
    show("clocked_step_midscale_mv", clocked_steps[(-1, 0)] * 1e3)
    print(f"clocked_reversals = {len(reversed_steps(clocked_steps))}")
    show("clocked_bracket_near_mv", max(measured[code][1] for code in NEAR_CODES) * 1e3, 4)
    show("clocked_bracket_far_mv", max(measured[code][1] for code in FAR_CODES) * 1e3, 4)
    print(f"clocked_runs = {channel.runs}")
    show("clocked_drift_max_mv", channel.drift * 1e3, 4)
    show("threshold_0_mv", clocked[0] * 1e3, 4)
    show("lsb_mv", lsb(clocked, *LSB_CODES) * 1e3, 4)

    show("span_pos_mv", min(static[255], clocked[255]) * 1e3, 2)
    show("span_neg_mv", -max(static[-256], clocked[-256]) * 1e3, 2)
    show("step_max_mv", max(abs(value) for value in [*static_steps.values(), *clocked_steps.values()]) * 1e3)
    print(f"reversals = {len(reversals)}")


def superposition_lsb(currents, residual):
    """The superposition's residual in mean steps of the static current; one that exceeds its limit is an error."""
    step = abs(currents[255] - currents[-256]) / 511
    if step == 0:
        raise bench.BenchError("the static current does not change with the code")
    missed = residual / step
    if missed > SUPERPOSITION_LIMIT:
        raise bench.BenchError(f"the unit groups' currents do not add up: a measured code is {missed:.3f} LSB "
                               f"from their sum, more than {SUPERPOSITION_LIMIT}")
    return missed


def mismatch(corner, folder):
    vdd = bench.vdd_of(corner)
    currents, superposition = static_superposition(corner, folder, 1)
    missed = superposition_lsb(currents, superposition)

    measured, drift, windows = sample_flips(corner, folder, predicted(currents, NEAR_CODES, vdd))
    clocked = {code: value for code, (value, _) in measured.items()}
    static, residual = every_code(currents, clocked, 1)

    static_steps = steps(static)
    boundary_steps = steps(static, boundary_pairs())
    clocked_steps = steps(clocked, [(-1, 0)])
    reversals = reversed_steps(static_steps) | reversed_steps(clocked_steps)
    worst_boundary = max(abs(value) for value in [*boundary_steps.values(), *clocked_steps.values()])
    channel_lsb = lsb(clocked, *LSB_CODES)

    show("static_step_max_mv", max(abs(value) for value in static_steps.values()) * 1e3)
    show("static_boundary_step_max_mv", max(abs(value) for value in boundary_steps.values()) * 1e3)
    show("static_boundary_step_min_mv", min(boundary_steps.values()) * 1e3)
    print(f"static_reversals = {len(reversed_steps(static_steps))}")
    show("static_fit_residual_mv", residual * 1e3, 4)
    show("static_superposition_lsb", missed, 4)
    show("clocked_step_midscale_mv", clocked_steps[(-1, 0)] * 1e3)
    show("clocked_bracket_mv", max(width for _, width in measured.values()) * 1e3, 4)
    print(f"clocked_windows = {windows}")
    show("clocked_drift_max_mv", drift * 1e3, 4)
    show("threshold_0_mv", clocked[0] * 1e3, 4)

    show("boundary_step_max_mv", worst_boundary * 1e3)
    print(f"reversals = {len(reversals)}")
    show("lsb_min_mv", channel_lsb * 1e3, 4)
    show("lsb_max_mv", channel_lsb * 1e3, 4)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=bench.CHOICES, default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--mismatch", action="store_true",
                        help="one mismatch sample: static boundary steps, the clocked midscale step and LSB")
    arguments = parser.parse_args(argv)
    corner = arguments.corner
    folder = bench.scratch(f"dac_{'mismatch' if arguments.mismatch else 'nominal'}_{corner}")
    if arguments.mismatch:
        mismatch(corner, folder)
    else:
        nominal(corner, folder)
    show("cpu_s", cpu_seconds(), 1)
    return 0


if __name__ == "__main__":
    sys.exit(main())
