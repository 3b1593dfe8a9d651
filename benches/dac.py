"""Threshold of a slicer channel's DAC at the slicer input over all 512 codes, static and clocked.

A clocked threshold is a flip point: the input at which the code's integrated difference reaches
the difference at which the channel's decisions flip, confirmed in the nominal bench by a window
decided 0 just below it and one decided 1 just above. The static thresholds refer the DAC's
differential current in a dc sweep of the code to the input through the clocked ones.
"""

import argparse
import functools
import math
import os
import resource
import sys

import numpy

import slicer_deck as bench

SEGMENT = 32
LSB_CODES = (-33, 33)
UNIT_CODES = (-1, 0, 1)
SAMPLE_CODES = (0, -1, 1, -33, 33)
WARMUP = 12
SETTLE = 6
SETTLE_FAR = 8
FIRST_HALF_WIDTH = 1e-3
FLIP_SEARCH = 40e-3
STAIRCASE = 8
PILOT_CODES = (0, 33, 255, -33, -256)
CONFIRM_HALF_WIDTH = 0.15e-3
READ_DELAYS = (0.0, 10e-12, 20e-12, 30e-12, 40e-12, 60e-12)
READ_DELAY = 20e-12
FLIP_TOLERANCE = 0.1e-3
DRIFT_LIMIT = 0.1e-3
TIME_STEP = "20p"
HOLD_DROOP = 0.25
UNITS = (0, 2, 3, 4, 5, 6, 7)


class Window:
    """One integrating window: its code, input level, decision, and its integrated difference read
    at each delay of READ_DELAYS after the StrongARM edge."""

    def __init__(self, code, level, differences, decision, readout):
        self.code = code
        self.level = level
        self.differences = tuple(differences)
        self.decision = decision
        self.readout = readout


def boundary_pairs():
    """Adjacent codes across every thermometer segment boundary, the midscale carry -1 to 0 included."""
    return [(upper - 257, upper - 256) for upper in range(SEGMENT, 512, SEGMENT)]


def nominal_codes():
    codes = {-256, 255, *LSB_CODES, *UNIT_CODES}
    for low, high in boundary_pairs():
        codes.update((low, high))
    return sorted(codes)


# static deck

@functools.lru_cache(maxsize=None)
def bias(corner, folder):
    return bench.bias_lines(corner, folder)


def fixed_lines(corner, folder, copies):
    """Bias and dacbias, every reference a channel does not use loaded like a tdac reference."""
    # unit_lines leaves iunit1 to the other phase's channel, which these decks do not hold
    partner = bench.unit_lines([]).splitlines()[-1].replace("spare7 iunit7 iunit7", "spare1 iunit1 iunit1")
    return [bias(corner, folder), bench.unit_lines(UNITS[:copies]), partner]


def static_deck(corner, folder, copies):
    """The first channel's integrator and tdac held in the window, with the code swept.

    Its instances come first in the same order as in the clocked decks, so under mismatch the
    static channel is the clocked deck's first channel.
    """
    vdd = bench.vdd_of(corner)
    hold = vdd - HOLD_DROOP
    common = 0.62 * vdd
    codes = " ".join(f"s{k}" for k in range(9))
    lines = fixed_lines(corner, folder, copies) + [
        "xc0integ sinp sinn sintp sintn ck rst sidacp sidacn integ_bias vdd_integ 0 integ",
        f"xc0tdac {codes} sidacp sidacn iunit{UNITS[0]} latch vdd_tdac 0 tdac",
        f"vholdp sintp 0 {hold:.6g}",
        f"vholdn sintn 0 {hold:.6g}",
        f"vinp sinp 0 {common:.6g}",
        f"vinn sinn 0 {common:.6g}",
        f"vck ck 0 {vdd:.6g}",
        f"vrst rst 0 {vdd:.6g}",
        "vlatch latch 0 0",
        "vword word 0 0",
    ]
    for k in range(9):
        # 0.5 keeps floor away from its steps
        bit = f"(floor((v(word) + 0.5) / {2 ** k}) - 2 * floor((v(word) + 0.5) / {2 ** (k + 1)}))"
        lines.append(f"bcode{k} source{k} 0 v = {vdd:.6g} * {bit}")
        lines.append(f"rcode{k} source{k} s{k} 1k")
    control = "\n".join(["dc vword 0 511 1", "wrdata static_codes.txt i(vholdp) i(vholdn)"])
    return bench.deck(corner, "dac static currents", "\n".join(lines), control)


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
        lines.append(bench.channel_lines(prefix, unit, inputs=(f"{prefix}inp", f"{prefix}inn")))
    measures = [f"tran {TIME_STEP} {bench.window_end(count) + bench.PERIOD:.6g}"]
    for prefix, windows in plan.items():
        cycles = range(1, len(windows) + 1)
        measures.append(bench.sample_lines(prefix, cycles))
        for cycle in cycles:
            for index, delay in enumerate(READ_DELAYS):
                time = bench.window_end(cycle) + delay
                measures.append(f"meas tran {prefix}p{index}_{cycle} find v({prefix}intp) at={time:.6g}")
                measures.append(f"meas tran {prefix}n{index}_{cycle} find v({prefix}intn) at={time:.6g}")
    return bench.deck(corner, "dac clocked thresholds", "\n".join(lines), "\n".join(measures))


def clocked_windows(corner, folder, plan, name):
    text = bench.run(clocked_deck(corner, folder, plan), folder, name)
    results = {}
    for prefix, windows in plan.items():
        cycles = range(1, len(windows) + 1)
        delays = range(len(READ_DELAYS))
        held = bench.figures(text, [f"{prefix}{side}{index}_{cycle}" for side in "pn" for index in delays
                                    for cycle in cycles])
        decided = bench.decisions(text, prefix, cycles)
        results[prefix] = [
            Window(code, level, [held[f"{prefix}p{index}_{cycle}"] - held[f"{prefix}n{index}_{cycle}"]
                                 for index in delays], decision, readout)
            for cycle, (code, level, readout), decision in zip(cycles, windows, decided)]
    return results


def schedule(levels):
    """Windows of one channel: warm-up, then for each code its settling windows and its levels.

    The first windows after a code change are off by up to tens of LSB while the DAC's gate line
    recovers, so a code is read only from its seventh window, or its ninth after a jump of more
    than one segment.
    """
    windows = []
    previous = None
    for code, code_levels in levels.items():
        if previous is None:
            settle = WARMUP
        else:
            settle = SETTLE if abs(code - previous) <= SEGMENT else SETTLE_FAR
        windows += [(code, code_levels[0], False)] * settle
        windows += [(code, level, True) for level in code_levels]
        previous = code
    return windows


def flip_difference(windows, tolerance, delay):
    """Bracket of the integrated difference, read at one delay, at which the decisions flip.

    Decisions that overlap by no more than tolerance are taken as the width of the flip itself.
    """
    zeros = [window.differences[delay] for window in windows if window.decision == 0]
    ones = [window.differences[delay] for window in windows if window.decision == 1]
    if not zeros or not ones:
        raise bench.BenchError("every window was decided alike")
    low, high = max(zeros), min(ones)
    if low > high:
        if low - high > tolerance:
            raise bench.BenchError(f"decisions are not monotonic in the integrated difference: 0 at "
                                   f"{low * 1e3:.4f} mV, 1 at {high * 1e3:.4f} mV")
        low, high = high, low
    return low, high


def best_split(windows):
    """Read delay and flip at which one threshold on the integrated difference explains the most decisions.

    The DAC keeps integrating for some tens of ps after the StrongARM edge, until the integrator's
    own inverted clock turns its cascodes away, and the StrongARM decides on what it sees then, so
    the difference at the edge itself puts the flip of each code elsewhere. Returns the count of
    windows the threshold leaves unexplained, the delay index and the threshold.
    """
    if not any(window.decision == 0 for window in windows) or not any(window.decision == 1 for window in windows):
        raise bench.BenchError("every window was decided alike")
    best = None
    for delay in range(len(READ_DELAYS)):
        ordered = sorted(windows, key=lambda window: window.differences[delay])
        misses = sum(1 for window in ordered if window.decision == 0)
        candidates = [(misses, -math.inf, math.inf)]
        for first, second in zip(ordered, ordered[1:] + [None]):
            misses += 1 if first.decision == 1 else -1
            upper = second.differences[delay] if second else math.inf
            candidates.append((misses, first.differences[delay], upper))
        misses, lower, upper = min(candidates, key=lambda item: (item[0], item[2] - item[1]))
        if math.isinf(lower) or math.isinf(upper):
            continue
        choice = (misses, upper - lower, delay, 0.5 * (lower + upper))
        if best is None or choice[:2] < best[:2]:
            best = choice
    if best is None:
        raise bench.BenchError("no threshold on the integrated difference separates the decisions")
    misses, _, delay, flip = best
    return misses, delay, flip


def code_crossing(windows, flip, delay):
    """Input at which a code's integrated difference reaches flip, from the two readouts nearest to it."""
    nearest = sorted(windows, key=lambda window: abs(window.differences[delay] - flip))
    first = nearest[0]
    others = [window for window in nearest[1:] if window.level != first.level]
    if not others:
        raise bench.BenchError(f"code {first.code} has no two readouts at different levels")
    second = others[0]
    gain = (second.differences[delay] - first.differences[delay]) / (second.level - first.level)
    if not gain > 0:
        raise bench.BenchError(f"code {first.code}: the integrated difference does not rise with the input")
    return first.level + (flip - first.differences[delay]) / gain, gain


class Channel:
    """The decided windows of one channel over its clocked runs."""

    def __init__(self, corner, folder):
        self.corner = corner
        self.folder = folder
        self.windows = []
        self.runs = 0
        self.drift = 0.0
        self.reference = None
        self.delay = READ_DELAYS.index(READ_DELAY)
        self.misses = 0

    def run(self, levels, settled=False):
        """One clocked run; with settled, a difference still moving between windows is an error."""
        self.runs += 1
        plan = {"c0": schedule(levels)}
        windows = clocked_windows(self.corner, self.folder, plan, f"clocked{self.runs}")["c0"]
        self.windows += windows
        if settled:
            self.drift = max(self.drift, settling_drift(windows))
            if self.drift > DRIFT_LIMIT:
                raise bench.BenchError(f"the integrated difference still moves by {self.drift * 1e3:.3f} mV from "
                                       "one window to the next at a steady code and input; the channel has not settled")
        return windows

    def flip(self):
        """Flip bracket from the settled windows of the code bisected by staircases, at the read delay."""
        if self.reference is None:
            raise bench.BenchError("no code of the channel has been bisected")
        return flip_difference(self.readouts(self.reference), FLIP_TOLERANCE, self.delay)

    def readouts(self, code):
        found = [window for window in self.windows if window.readout and window.code == code]
        if len(found) < 2:
            raise bench.BenchError(f"code {code} has {len(found)} readout windows")
        return found

    def threshold(self, code):
        """Flip point of a code in volts, and the flip bracket's half width referred to the input."""
        low, high = self.flip()
        level, gain = code_crossing(self.readouts(code), 0.5 * (low + high), self.delay)
        return level, 0.5 * (high - low) / gain

    def bisect_flip(self, code, first_levels, others, runs, settled=False):
        """Bracket the flip on one code with staircases, the other codes read once beside the first."""
        self.reference = code
        self.run({code: first_levels, **others}, settled)
        for _ in range(runs - 1):
            low, high = self.flip()
            level_low, _ = code_crossing(self.readouts(code), low, self.delay)
            level_high, _ = code_crossing(self.readouts(code), high, self.delay)
            self.run({code: bench.spread(level_low, level_high, STAIRCASE)})

    def confirm(self, estimates, rounds):
        """Read each code at its estimated flip +- a half width until the two windows of one run
        are decided 0 below and 1 above; a code that misses is read about its new estimate with
        three times the half width in the next run.

        The flip of the integrated difference moves slightly with the code, so a code is judged on
        its own decisions within one run.
        Returns {code: (volts, half width)}, the point being the estimate kept inside the bracket.
        """
        widths = {code: CONFIRM_HALF_WIDTH for code in estimates}
        centres = dict(estimates)
        found = {}
        for _ in range(rounds):
            open_codes = [code for code in estimates if code not in found]
            if not open_codes:
                break
            windows = self.run({code: [centres[code] - widths[code], centres[code] + widths[code]]
                                for code in open_codes}, settled=True)
            readouts = [window for window in windows if window.readout]
            self.misses, self.delay, flip = best_split(readouts)
            for code in open_codes:
                pair = [window for window in readouts if window.code == code]
                below, above = sorted(pair, key=lambda window: window.level)
                estimate, _ = code_crossing(pair, flip, self.delay)
                if (below.decision, above.decision) == (0, 1):
                    found[code] = (min(max(estimate, below.level), above.level), widths[code])
                else:
                    centres[code] = estimate
                    widths[code] *= 3
        missing = sorted(code for code in estimates if code not in found)
        if missing:
            raise bench.BenchError(f"the flips of codes {missing} were not bracketed in {rounds} runs")
        return found


def settling_drift(windows):
    """Largest change of the integrated difference between a settling window and the readout after it."""
    drift = 0.0
    for before, after in zip(windows, windows[1:]):
        if after.readout and not before.readout and (before.code, before.level) == (after.code, after.level):
            drift = max(drift, *(abs(a - b) for a, b in zip(after.differences, before.differences)))
    return drift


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


def first_levels(start):
    return [start - FLIP_SEARCH + 2 * FLIP_SEARCH * k / (STAIRCASE - 1) for k in range(STAIRCASE)]


def nominal(corner, folder):
    vdd = bench.vdd_of(corner)
    currents = static_currents(corner, folder, 1)

    channel = Channel(corner, folder)
    pilot = {code: [bench.guess(code, vdd) - FIRST_HALF_WIDTH, bench.guess(code, vdd) + FIRST_HALF_WIDTH]
             for code in PILOT_CODES if code != 0}
    channel.bisect_flip(0, first_levels(bench.guess(0, vdd)), pilot, 3)
    curve, _ = transfer(currents, {code: channel.threshold(code)[0] for code in PILOT_CODES}, 3)
    order = [code for code in nominal_codes() if code >= 0] + [code for code in reversed(nominal_codes()) if code < 0]
    measured = channel.confirm({code: curve(currents[code]) for code in order}, 4)
    clocked = {code: value for code, (value, _) in measured.items()}
    static, residual = every_code(currents, clocked, 3)

    static_steps = steps(static)
    clocked_steps = steps(clocked, boundary_pairs())
    reversals = reversed_steps(static_steps) | reversed_steps(clocked_steps)

    show("static_span_pos_mv", static[255] * 1e3, 2)
    show("static_span_neg_mv", -static[-256] * 1e3, 2)
    show("static_step_max_mv", max(abs(value) for value in static_steps.values()) * 1e3)
    show("static_step_min_mv", min(static_steps.values()) * 1e3)
    print(f"static_reversals = {len(reversed_steps(static_steps))}")
    show("static_fit_residual_mv", residual * 1e3, 4)
    show("clocked_span_pos_mv", clocked[255] * 1e3, 2)
    show("clocked_span_neg_mv", -clocked[-256] * 1e3, 2)
    show("clocked_step_max_mv", max(abs(value) for value in clocked_steps.values()) * 1e3)
    show("clocked_step_min_mv", min(clocked_steps.values()) * 1e3)
    show("clocked_step_midscale_mv", clocked_steps[(-1, 0)] * 1e3)
    print(f"clocked_reversals = {len(reversed_steps(clocked_steps))}")
    show("clocked_bracket_mv", max(width for _, width in measured.values()) * 1e3, 4)
    print(f"clocked_codes = {len(clocked)}")
    print(f"clocked_runs = {channel.runs}")
    print(f"clocked_flip_misses = {channel.misses}")
    show("clocked_read_delay_ps", READ_DELAYS[channel.delay] * 1e12, 0)
    show("clocked_drift_max_mv", channel.drift * 1e3, 4)
    show("lsb_mv", lsb(clocked, *LSB_CODES) * 1e3, 4)
    show("lsb_unit_mv", lsb(clocked, -1, 1) * 1e3, 4)
    show("threshold_0_mv", clocked[0] * 1e3, 4)

    show("span_pos_mv", min(static[255], clocked[255]) * 1e3, 2)
    show("span_neg_mv", -max(static[-256], clocked[-256]) * 1e3, 2)
    show("step_max_mv", max(abs(value) for value in [*static_steps.values(), *clocked_steps.values()]) * 1e3)
    print(f"reversals = {len(reversals)}")


def mismatch(corner, folder):
    currents = static_currents(corner, folder, 1)
    total = currents[255] - currents[-256]
    if total == 0:
        raise bench.BenchError("the static current does not change with the code")
    vdd = bench.vdd_of(corner)
    full_scale = bench.guess(255, vdd) - bench.guess(-256, vdd)
    middle = 0.5 * (currents[-1] + currents[0])
    starts = {code: (currents[code] - middle) / total * full_scale for code in SAMPLE_CODES}

    channel = Channel(corner, folder)
    others = {code: [start - FIRST_HALF_WIDTH, start + FIRST_HALF_WIDTH]
              for code, start in starts.items() if code != 0}
    channel.bisect_flip(0, first_levels(starts[0]), others, 1, settled=True)
    measured = {code: channel.threshold(code) for code in SAMPLE_CODES}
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
    show("clocked_step_midscale_mv", clocked_steps[(-1, 0)] * 1e3)
    show("clocked_flip_bracket_mv", max(width for _, width in measured.values()) * 1e3, 4)
    print(f"clocked_runs = {channel.runs}")
    show("clocked_drift_max_mv", channel.drift * 1e3, 4)
    show("lsb_unit_mv", lsb(clocked, -1, 1) * 1e3, 4)
    show("threshold_0_mv", clocked[0] * 1e3, 4)

    show("boundary_step_max_mv", worst_boundary * 1e3)
    print(f"reversals = {len(reversals)}")
    show("lsb_min_mv", channel_lsb * 1e3, 4)
    show("lsb_max_mv", channel_lsb * 1e3, 4)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=bench.CORNERS, default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--mismatch", action="store_true",
                        help="one mismatch sample: static boundary steps and the clocked LSB at codes -33 to 33")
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
