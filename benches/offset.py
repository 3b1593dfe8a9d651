#!/usr/bin/env python3
"""Input-referred offset of one slicer channel before and after a trim search on transistors."""

import argparse
import bisect
import ctypes
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from drupa4 import cores, slicer_deck as bench, tdac, transmitter  # noqa: E402

TRIM_LIMIT = 33
# seven decisions a step in place of the logic's 64. Without noise the decisions at one code
# differ only while the code settles, which takes two windows after a 17-code step at ss, and
# an odd count needs no tie rule.
MAJORITY = 7
WARMUP = 2
PRETRIM_SPAN = 0.128
PRETRIM_STEPS = 8
# wide enough for an LSB a quarter off nominal at the end of the trim range
RESIDUAL_SPAN = 0.032
RESIDUAL_STEPS = 7
# a decision is read 0.9 ns after its window and can steer the window after next
LATENCY = 2
# Flip points agree within 1 uV with those at 10 ps. The lane's gear at a 20 ps ceiling moved a
# mismatch sample's offset before trim by 2.0 mV at tt, and this step by 1.0 mV, against a run
# under gear at a 2 ps ceiling, so the bench keeps its own step with the lane's solver.
MAX_STEP = 25e-12
IREF = 20e-6
CELLS = ("rx_term", "ctle", "bias", "integ", "tdac", "dacbias", "strongarm", "srlatch", "tspc")
CODE_SOURCES = [f"vline{line}" for line in tdac.LINES]
INJECTION_SOURCES = ["vinjp", "vinjn"]
SWITCH_PARTS = re.compile(r"^(xshort\w*|cw_ctlep|cw_ctlen|cw_integ_bias)\s", re.IGNORECASE)


class Bisection:
    """Successive approximation of a flip point from one decision a level."""

    def __init__(self, low, high, steps):
        if not high > low or steps < 1:
            raise bench.BenchError("a bisection needs a rising bracket and at least one step")
        self.start = (low, high)
        self.low, self.high = low, high
        self.steps = steps
        self.taken = 0

    def level(self):
        return 0.5 * (self.low + self.high)

    def update(self, decision):
        if self.taken >= self.steps:
            raise bench.BenchError("the bisection has taken all its steps")
        if decision not in (0, 1):
            raise bench.BenchError(f"decision {decision!r} is not 0 or 1")
        if decision:
            self.high = self.level()
        else:
            self.low = self.level()
        self.taken += 1

    def result(self):
        """Middle of the final bracket; a bracket left at either end of the start holds no flip."""
        if self.taken < self.steps:
            raise bench.BenchError(f"the bisection stopped after {self.taken} of {self.steps} steps")
        if self.low == self.start[0] or self.high == self.start[1]:
            raise bench.BenchError(f"no flip point between {self.start[0] * 1e3:.1f} and "
                                   f"{self.start[1] * 1e3:.1f} mV")
        return 0.5 * (self.low + self.high)


class TrimSearch:
    """Binary search of the trim code between -(limit + 1) and +limit, as the logic runs it.

    The search finds the lowest code decided 0 with the inputs shorted, which leaves the
    trimmed flip point between 0 and 1 LSB, around the nominal half LSB of code 0. A
    majority of ones means the input still lies above the threshold, so the code rises.
    When code -(limit + 1) is decided 0 or +limit decided 1, the offset is out of reach.
    """

    def __init__(self, limit=TRIM_LIMIT):
        self.bottom, self.top = -(limit + 1), limit
        self.low, self.high = self.bottom, self.top + 1

    def done(self):
        return self.low == self.high

    def code(self):
        """The code to try next, or the code found once the search is done."""
        if self.done():
            return min(self.low, self.top)
        return (self.low + self.high) // 2

    def update(self, decisions):
        if not decisions or any(value not in (0, 1) for value in decisions):
            raise bench.BenchError(f"trim step decisions {decisions!r} are not a list of 0 and 1")
        if self.done():
            return
        code = self.code()
        if 2 * sum(decisions) > len(decisions):
            self.low = code + 1
        else:
            self.high = code

    def result(self):
        if not self.done():
            raise bench.BenchError(f"the trim search ended between codes {self.low} and {self.high}")
        return self.code()

    def at_limit(self):
        self.result()
        return self.low in (self.bottom, self.top + 1)


def trim_steps(limit=TRIM_LIMIT):
    """Steps the binary search needs at most to place the lowest code decided 0 among 2 limit + 3 places."""
    count, steps = 2 * limit + 3, 0
    while count > 1:
        count = (count + 1) // 2
        steps += 1
    return steps


class Sequence:
    """Bench step and code of every window, from the decisions already made.

    Phases: warm-up at code 0, bisection at code 0, trim search with the bench step at zero,
    bisection at the code found around the flip point that the code 0 result and the nominal
    LSB predict. A bisection step holds its level for LATENCY windows and uses the first
    decision. A trim step holds its code for majority + LATENCY - 1 windows and uses the
    first majority decisions.
    """

    def __init__(self, lsb, majority=MAJORITY, limit=TRIM_LIMIT, warmup=WARMUP):
        if majority < 1 or majority % 2 == 0:
            raise bench.BenchError("the majority needs an odd number of decisions")
        if not lsb > 0:
            raise bench.BenchError("the nominal LSB must be positive")
        self.lsb, self.majority, self.limit = lsb, majority, limit
        self.trim_length = majority + LATENCY - 1
        self.phases = {}
        start = 0
        for name, length in (("warmup", warmup), ("pretrim", PRETRIM_STEPS * LATENCY),
                             ("trim", trim_steps(limit) * self.trim_length),
                             ("residual", RESIDUAL_STEPS * LATENCY)):
            self.phases[name] = (start, start + length)
            start += length
        self.cycles = start
        self.decisions = {}
        self.settings = {}
        self.pretrim = Bisection(-PRETRIM_SPAN, PRETRIM_SPAN, PRETRIM_STEPS)
        self.trim = TrimSearch(limit)
        self.residual = None
        self.trim_code = None
        self.minority = 0

    def phase(self, cycle):
        for name, (first, stop) in self.phases.items():
            if first <= cycle < stop:
                return name, cycle - first
        raise bench.BenchError(f"window {cycle} lies outside the sequence of {self.cycles}")

    def record(self, cycle, decision):
        if cycle in self.decisions:
            raise bench.BenchError(f"window {cycle} was decided twice")
        if decision not in (0, 1):
            raise bench.BenchError(f"decision {decision!r} of window {cycle} is not 0 or 1")
        self.decisions[cycle] = decision

    def decided(self, cycle):
        if cycle not in self.decisions:
            raise bench.BenchError(f"window {cycle} is needed before it was decided")
        return self.decisions[cycle]

    def setting(self, cycle):
        """(bench step in V, code) of a window, computed once, when the window is first asked for."""
        if cycle not in self.settings:
            if cycle > 0 and cycle - 1 not in self.settings:
                self.setting(cycle - 1)
            self.settings[cycle] = self._next(cycle)
        return self.settings[cycle]

    def _next(self, cycle):
        name, offset = self.phase(cycle)
        if name == "warmup":
            return 0.0, 0
        if name == "pretrim":
            if offset and offset % LATENCY == 0:
                self.pretrim.update(self.decided(cycle - LATENCY))
            return self.pretrim.level(), 0
        if name == "trim":
            if offset == 0:
                self.pretrim.update(self.decided(cycle - LATENCY))
            elif offset % self.trim_length == 0:
                self.trim.update(self._majority_of(cycle - self.trim_length))
            return 0.0, self.trim.code()
        if offset == 0:
            self.trim.update(self._majority_of(cycle - self.trim_length))
            self.trim_code = self.trim.result()
            centre = self.pretrim.result() + self.trim_code * self.lsb
            self.residual = Bisection(centre - RESIDUAL_SPAN, centre + RESIDUAL_SPAN, RESIDUAL_STEPS)
        elif offset % LATENCY == 0:
            self.residual.update(self.decided(cycle - LATENCY))
        return self.residual.level(), self.trim_code

    def _majority_of(self, first):
        decisions = [self.decided(first + k) for k in range(self.majority)]
        self.minority += min(sum(decisions), len(decisions) - sum(decisions))
        return decisions

    def finish(self):
        """Flip points in V of the bench step at code 0 and at the trim code, and the trim code."""
        missing = [cycle for cycle in range(self.cycles) if cycle not in self.decisions]
        if missing:
            raise bench.BenchError(f"{len(missing)} windows were never decided, the first {missing[0]}")
        if len(self.settings) != self.cycles or self.residual is None:
            raise bench.BenchError("the sequence was not driven through every window")
        self.residual.update(self.decided(self.cycles - LATENCY))
        return self.pretrim.result(), self.residual.result(), self.trim_code


def edge_value(changes, level, moment, edge=bench.EDGE):
    """Value at a moment of a source that moves to level(k) with a linear edge centred on changes[k].

    changes rises and changes[0] is the start; level is asked only for windows whose edge has begun.
    """
    index = bisect.bisect_right(changes, moment + edge / 2) - 1
    if index <= 0:
        return level(0)
    fraction = min(1.0, (moment - changes[index] + edge / 2) / edge)
    before = level(index - 1)
    return before + (level(index) - before) * fraction


def window_average(times, values, start, stop):
    """Time average of a sampled signal over [start, stop] by the trapezoid rule."""
    if not stop > start:
        raise bench.BenchError("an empty interval has no average")
    if not times or times[0] > start or times[-1] < stop:
        raise bench.BenchError(f"samples do not cover {start:.4g} to {stop:.4g} s")
    total = 0.0
    for k in range(1, len(times)):
        left, right = max(times[k - 1], start), min(times[k], stop)
        if right <= left:
            continue
        span = times[k] - times[k - 1]
        at_left = values[k - 1] + (values[k] - values[k - 1]) * (left - times[k - 1]) / span
        at_right = values[k - 1] + (values[k] - values[k - 1]) * (right - times[k - 1]) / span
        total += 0.5 * (at_left + at_right) * (right - left)
    return total / (stop - start)


class VectorValue(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("creal", ctypes.c_double), ("cimag", ctypes.c_double),
                ("is_scale", ctypes.c_bool), ("is_complex", ctypes.c_bool)]


class VectorValues(ctypes.Structure):
    _fields_ = [("count", ctypes.c_int), ("index", ctypes.c_int),
                ("values", ctypes.POINTER(ctypes.POINTER(VectorValue)))]


SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
SEND_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.POINTER(VectorValues), ctypes.c_int, ctypes.c_int,
                             ctypes.c_void_p)
SEND_INIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
SOURCE = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.POINTER(ctypes.c_double), ctypes.c_double, ctypes.c_char_p,
                          ctypes.c_int, ctypes.c_void_p)


def library_path():
    """The shared library installed beside the ngspice program that the other benches run."""
    program = shutil.which("ngspice")
    if program is None:
        raise bench.BenchError("ngspice is not on the path")
    path = Path(program).resolve().parents[1] / "lib" / "libngspice.so"
    if not path.exists():
        raise bench.BenchError(f"{path} is missing")
    return path


def release(text):
    match = re.search(r"ngspice-(\d+)", text)
    if not match:
        raise bench.BenchError("no ngspice release in the version text")
    return match.group(1)


class Session:
    """One circuit in the ngspice shared library, with external sources and a per-point hook.

    sources maps an external source's name to a function of time, and watch lists the
    vectors handed to on_point(time, values) at every accepted time point. The library
    is started once a process, and its callbacks serve the newest session.
    """

    library = None
    active = None

    def __init__(self, log_path):
        self.log_path = Path(log_path)
        self.lines = []
        self.errors = []
        self.sources = {}
        self.watch = []
        self.on_point = None
        self.positions = None
        self.failure = None
        Session.active = self
        if Session.library is None:
            Session._start()

    @classmethod
    def _start(cls):
        library = ctypes.CDLL(str(library_path()))
        cls.callbacks = [SEND_CHAR(lambda *words: cls.active._text(*words)), SEND_STAT(lambda *_: 0),
                         EXIT(lambda *words: cls.active._exit(*words)),
                         SEND_DATA(lambda *words: cls.active._data(*words)), SEND_INIT(lambda *_: 0),
                         RUNNING(lambda *_: 0), SOURCE(lambda *words: cls.active._source(*words))]
        if library.ngSpice_Init(*cls.callbacks[:6], None) != 0:
            raise bench.BenchError("the ngspice shared library did not start")
        ident = ctypes.c_int(0)
        if library.ngSpice_Init_Sync(cls.callbacks[6], None, None, ctypes.byref(ident), None) != 0:
            raise bench.BenchError("the ngspice shared library refused the external sources")
        cls.library = library

    def _text(self, text, ident, user):
        line = text.decode(errors="replace")
        self.lines.append(line)
        body = line.split(" ", 1)[1] if " " in line else line
        lowered = body.lower().strip()
        if lowered.startswith(("error", "fatal")) or "timestep too small" in lowered \
                or "singular matrix" in lowered:
            self.errors.append(body.strip())
        return 0

    def _exit(self, status, unload, quit, ident, user):
        self.errors.append(f"ngspice stopped with status {status}")
        return 0

    def _source(self, value, moment, name, ident, user):
        # an exception cannot pass back through ngspice, so it is kept and raised after the command
        try:
            value[0] = self.sources[name.decode().lower()](moment)
        except Exception as error:
            self._fail(error)
            value[0] = 0.0
        return 0

    def _data(self, data, count, ident, user):
        try:
            vectors = data.contents
            if self.positions is None:
                names = {vectors.values[k].contents.name.decode().lower(): k for k in range(vectors.count)}
                missing = [name for name in ["time"] + self.watch if name not in names]
                if missing:
                    raise bench.BenchError(f"ngspice has no vector {', '.join(missing)}")
                self.positions = [names[name] for name in ["time"] + self.watch]
            values = [vectors.values[k].contents.creal for k in self.positions]
            if self.on_point is not None:
                self.on_point(values[0], values[1:])
        except Exception as error:
            self._fail(error)
        return 0

    def _fail(self, error):
        if self.failure is None:
            self.failure = error

    def command(self, text):
        status = Session.library.ngSpice_Command(text.encode())
        self.log_path.write_text("\n".join(self.lines) + "\n")
        if self.failure is not None:
            raise bench.BenchError(f"{text}: {self.failure}") from self.failure
        if status != 0 or self.errors:
            raise bench.BenchError(f"{text}: {self.errors[0] if self.errors else f'status {status}'}")

    def check_release(self):
        """The shared library must be the release of the ngspice program that the other benches run."""
        self.command("version")
        shared = release("\n".join(self.lines))
        program = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
        if release(program) != shared:
            raise bench.BenchError(f"the shared library is ngspice-{shared}, the program ngspice-{release(program)}")


def switch_lines():
    """The short switch and the wire loads of rx_afe, as a subcircuit of the bench."""
    path = bench.ROOT / "spice" / "rx_afe.spice"
    lines = path.read_text().splitlines()
    if not lines or not lines[0].lower().startswith(".subckt rx_afe"):
        raise bench.BenchError(f"{path} does not open with the rx_afe subcircuit")
    header = [lines[0]]
    for line in lines[1:]:
        if not line.startswith("+"):
            break
        header.append(line)
    parameters = " ".join(word for line in header for word in line.split() if "=" in word)
    body = [line for line in lines if SWITCH_PARTS.match(line)]
    names = {line.split()[0].lower() for line in body}
    if not {"xshortn", "xshortp", "xshortinvn", "xshortinvp"} <= names:
        raise bench.BenchError(f"{path} holds no short switch")
    return "\n".join([f".subckt short_switch ctlep ctlen short_en integ_bias vdd vss {parameters}",
                      *body, ".ends short_switch"])


def netlist_lines():
    if "SIGNOFF_NETLIST" in os.environ:
        leaves = [f".include {os.environ['SIGNOFF_NETLIST']}"]
    else:
        leaves = [f".include {bench.ROOT / 'spice' / cell}.spice" for cell in CELLS]
    return "\n".join(leaves + [f".include {bench.ROOT / 'spice' / cell}.spice" for cell in bench.PARENTS])


def channel_deck(corner, vdd, sender_lines=""):
    clock = [line for line in bench.clock_lines(vdd, 0).splitlines() if "_odd" not in line]
    codes = []
    for line in tdac.LINES:
        codes += [f"vline{line} {line}_drive 0 dc 0 external", f"rline{line} {line}_drive {line} 1k"]
    spares = bench.unit_lines({0}).replace("vdd_dacbias", "supply")
    body = [
        "slicer channel offset behind the muted ctle",
        bench.models(corner),
        netlist_lines(),
        switch_lines(),
        "",
        f"vsupply supply 0 {vdd}",
        f"iiref 0 iref {IREF:g}",
        "riref iref 0 1meg",
        f"vshort shortdrive 0 {vdd}",
        "rshort shortdrive short_en 1k",
        "vctlecode ctlecode 0 0",
        *(f"rctle{k} ctlecode ctle{k} 1k" for k in range(4)),
        "",
        "xterm padp padn vtt supply 0 rx_term",
        "xctle padp padn ctlep ctlen ctle0 ctle1 ctle2 ctle3 short_en vtt ctle_bias supply 0 ctle",
        "xbias iref ctle_bias integ_bias supply 0 bias",
        spares,
        "xshort ctlep ctlen short_en integ_bias supply 0 short_switch",
        sender_lines,
        "",
        "* bench step in series with each slicer input",
        "vinjp inp ctlep dc 0 external",
        "vinjn inn ctlen dc 0 external",
        *clock,
        *codes,
        "* one channel of a quad, of the eight that rx_afe hangs on ctlep and ctlen",
        f"xslicer inp inn ck sa rst integ_bias iunit0 iunit{bench.IDLE_UNIT} " + " ".join(tdac.LINES)
        + " q supply 0 quad_channel",
        "xload q ck next supply 0 tspc",
        ".options klu",
        ".end",
        "",
    ]
    return "\n".join(body)


def sender_lines(vdd, start, stop, seed=None):
    """Bench transmitter through the short channel to the pads, sending PRBS7 PAM4 from start to stop."""
    count = int(round((stop - start) / transmitter.UNIT_INTERVAL))
    levels = transmitter.symbols(count, seed)
    times, positive, negative = transmitter.waveform(levels, start)
    end = start + count * transmitter.UNIT_INTERVAL
    times = list(times) + [end, end + transmitter.EDGE]
    positive = list(positive) + [positive[-1], 0.0]
    negative = list(negative) + [negative[-1], 0.0]
    channel = bench.ROOT / "channel" / "short.spice"
    if not channel.exists():
        raise bench.BenchError(f"{channel} is missing")
    return "\n".join([
        "* far end sending through the short channel",
        f".include {channel}",
        f"vtxp txp 0 {transmitter.pwl_text(times, positive)}",
        f"vtxn txn 0 {transmitter.pwl_text(times, negative)}",
        f"rtxp txp txop {transmitter.SOURCE_OHMS:g}",
        f"rtxn txn txon {transmitter.SOURCE_OHMS:g}",
        "ccouplep txop chp 100n",
        "ccouplen txon chn 100n",
        "xchannel chp chn padp padn channel_short",
    ])


def code_levels(code, vdd):
    return [level * vdd for level in bench.line_levels(code)]


def measure(corner, vdd, folder, sending=False, majority=MAJORITY):
    """Run the sequence on transistors and return the figures.

    The channel sits behind the muted CTLE with the short switch closed, as in the TRIM
    state, and a bench source in series with each slicer input adds a differential step to
    what the muted front end leaves there. That residue is averaged over every window and
    added back, so each flip point is referred to the slicer input itself. The step is held
    at zero during the trim search, which then sees the circuit as the logic does.

    Everything runs as one transient in the ngspice shared library, whose external sources
    follow the sequence as each decision is read. The sample keeps its mismatch throughout,
    and the operating point and warm-up are paid once.
    """
    sequence = Sequence(2 * bench.guess(0, vdd), majority)
    cycles = list(range(sequence.cycles))
    changes = [0.0] + [bench.change_time(cycle) for cycle in cycles[1:]]
    samples = [bench.sample_time(cycle) for cycle in cycles]
    stop = samples[-1] + 2 * MAX_STEP

    trim_first, trim_stop = sequence.phases["trim"]
    sender = ""
    if sending:
        sender = sender_lines(vdd, changes[trim_first] - bench.PERIOD / 2, changes[trim_stop] - bench.PERIOD / 2)
    deck_path = folder / "offset.sp"
    deck_path.write_text(channel_deck(corner, vdd, sender))

    levels = {}

    def level(cycle):
        if cycle not in levels:
            step, code = sequence.setting(cycle)
            levels[cycle] = [0.5 * step, -0.5 * step] + code_levels(code, vdd)
        return levels[cycle]

    def source(index):
        return lambda moment: edge_value(changes, lambda cycle: level(cycle)[index], moment)

    front = {"times": [], "values": [], "pads": []}
    state = {"next": 0}

    def on_point(moment, values):
        q, positive, negative, pad_positive, pad_negative = values
        front["times"].append(moment)
        front["values"].append(positive - negative)
        front["pads"].append(pad_positive - pad_negative)
        while state["next"] < len(samples) and moment >= samples[state["next"]]:
            sequence.record(state["next"], bench.decision(q, vdd))
            state["next"] += 1

    session = Session(folder / "offset.log")
    session.check_release()
    init = bench.ROOT / "drupa4" / "ngspice" / ".spiceinit"
    for line in init.read_text().splitlines():
        if line.strip():
            session.command(line.strip())
    session.sources = {name: source(index) for index, name in enumerate(INJECTION_SOURCES + CODE_SOURCES)}
    session.watch = ["q", "ctlep", "ctlen", "padp", "padn"]
    session.on_point = on_point
    with cores.slot():
        session.command(f"source {deck_path}")
        session.command(f"tran {MAX_STEP:g} {stop:.6g} 0 {MAX_STEP:g}")
    if state["next"] != len(samples):
        raise bench.BenchError(f"the transient ended after {state['next']} of {len(samples)} decisions")

    pretrim_flip, residual_flip, code = sequence.finish()

    def windows(phase):
        first, last = sequence.phases[phase]
        return [window_average(front["times"], front["values"],
                               bench.window_end(cycle) - bench.PERIOD / 2, bench.window_end(cycle))
                for cycle in range(first, last)]

    def residue(phase):
        averages = windows(phase)
        return sum(averages) / len(averages)

    half_lsb = bench.guess(0, vdd)
    pretrim = pretrim_flip + residue("pretrim") - half_lsb
    residual = residual_flip + residue("residual") - half_lsb
    figures = {
        "pretrim_signed_mv": pretrim * 1e3,
        "pretrim_mv": abs(pretrim) * 1e3,
        "trim_code": code,
        "trim_limit": int(sequence.trim.at_limit()),
        "trim_decisions": sequence.majority,
        "trim_minority_decisions": sequence.minority,
        "muted_front_mv": residue("trim") * 1e3,
        "residual_signed_mv": residual * 1e3,
        "residual_mv": abs(residual) * 1e3,
    }
    if abs(code) >= 8:
        figures["trim_step_mv"] = (residual - pretrim) / code * 1e3
    if sending:
        first, last = sequence.phases["trim"]
        start, stop = bench.window_end(first) - bench.PERIOD, bench.window_end(last - 1)
        figures["pad_peak_mv"] = peak(front["times"], front["pads"], start, stop) * 1e3
        figures["leak_window_peak_mv"] = peak(range(first, last), windows("trim"), first, last - 1) * 1e3
    return figures


def peak(times, values, start, stop):
    """Largest magnitude of the values whose times lie in [start, stop]."""
    inside = [abs(value) for moment, value in zip(times, values) if start <= moment <= stop]
    if not inside:
        raise bench.BenchError(f"no values between {start:.4g} and {stop:.4g}")
    return max(inside)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", choices=bench.CORNERS, default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--sending", action="store_true",
                        help="the far end sends PRBS7 through the short channel during the trim search")
    parser.add_argument("--majority", type=int, default=MAJORITY,
                        help="decisions a trim step, odd (the logic takes 64)")
    arguments = parser.parse_args(argv)
    corner = arguments.corner
    vdd = float(os.environ.get("SIGNOFF_VDD", bench.vdd_of(corner)))
    name = "offset_sending" if arguments.sending else "offset"
    folder = bench.scratch(f"{name}_{corner}")
    started = time.process_time()
    figures = measure(corner, vdd, folder, arguments.sending, arguments.majority)
    figures["cpu_s"] = time.process_time() - started
    for key, value in figures.items():
        print(f"{key} = {value:.4f}" if isinstance(value, float) else f"{key} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
