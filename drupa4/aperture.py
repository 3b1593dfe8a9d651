"""Slicer sensitivity function hs(t) on transistors, through clkbuf from the bench clock pins."""

import argparse
import contextlib
import json
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]

from drupa4 import blocks, cores, kit, lane, memory, tdac  # noqa: E402

PERIOD = 1e-9
CLOCK_DELAY = 0.2e-9
CLOCK_EDGE = 50e-12
GROUPS = ("a",)
PHASES = ("e", "o")
SLOTS = 4
CHANNELS = len(GROUPS) * len(PHASES) * SLOTS
POINTS = 16
PER_CHANNEL = POINTS // CHANNELS

# Cells tile the time axis, each with an impulse as wide as the spacing, so the cells add up to
# a DC level. The warm-up cycles give the steering clock's window, which is cut into 11 cells
# (45.45 ps for 500 ps) with two ahead of its opening, so both edges fall on cell boundaries and
# the share of hs outside the window needs no guess inside a straddling cell. The 16 cells span
# about 730 ps, as 45 ps cells from the pin edge did; the slicer of the first lane stays
# sensitive until about 650 ps after the pin edge at ss.
WINDOW_CELLS = 11
LEADING_CELLS = 2
IMPULSE_EDGE = 10e-12

# every impulse inside the window rides on BIAS below zero, under the channel's DC flip point
BIAS = 5e-3
LIMIT = 1.0
WARMUP = 2
DC_RANGE = (-4.5e-3, 11.5e-3)
SPREAD = 100.0
SETTLED = 1.55e-9
CHANGE = 0.25e-9

# 9 halvings of 16 mV leave 31 uV on the DC flip, 0.5% of the lift over BIAS, and 8 geometric
# halvings of SPREAD leave 1.8% on an impulse amplitude. Random errors of 1% a cell moved the long
# channel's worst slicer-referred eye at tt by at most 0.51 mV, a quarter of a DAC LSB.
DC_STEPS = 9
IMPULSE_STEPS = 8

# A cell outside the window only has to show that it is quiet, so its impulse rides QUIET_LIFT
# below the middle of its channel's DC range, held back until COARSE_STEPS decisions have cut that
# range to 1 mV. The lift then lies between 0.5 and 1.5 mV, and an impulse at LIMIT bounds a
# quiet cell four to twelve times lower than on the 6 mV lift inside the window.
COARSE_STEPS = 4
QUIET_LIFT = 1e-3

# A cell outside the window may be deaf or negative, so its search opens with a positive impulse
# at LIMIT and, if that stays quiet, a negative one. The openings cost two decisions and lengthen
# the transient by two cycles, but a cell quiet in both signs is bounded after them, and a cell
# that flips is still halved to the same resolution.
OPENING_STEPS = 2

# a decision is read in the cycle after its window, so a search runs at most every other cycle
LATENCY = 2

# the lane's largest time step; the impulse's corners are breakpoints, so its edges are kept
MAX_STEP = 20e-12

# linear first guess: a one-UI boxcar behind the nominal clkbuf insertion
GUESS_INSERTION = 76e-12
GUESS_EDGE = 40e-12
NOMINAL_WINDOW = (GUESS_INSERTION, GUESS_INSERTION + PERIOD / 2)

# a window more than 20% off one UI would stretch the cells past the span they are meant to cover
WINDOW_SPREAD = 0.2


def common_mode(vdd):
    return 0.62 * vdd


def slot(index):
    """Group, phase and channel of a deck's channel index: phases alternate, then channels."""
    return GROUPS[0], PHASES[index % 2], index // 2


def pin_edge(cycle, phase):
    """50% point of the bench source's rising edge that opens a cycle's window."""
    shift = PERIOD / 2 if phase == "o" else 0.0
    return CLOCK_DELAY + CLOCK_EDGE / 2 + shift + cycle * PERIOD


def guess_hs(offset, window=NOMINAL_WINDOW, edge=GUESS_EDGE):
    """Trapezoid of unit area with its half-height points on the window's edges."""
    start, stop = window
    rise = np.clip((offset - start) / edge + 0.5, 0, 1)
    fall = np.clip((stop - offset) / edge + 0.5, 0, 1)
    return min(rise, fall) / (stop - start)


def cells(window):
    """Cell centres from the pin edge and their spacing, both window edges on cell boundaries."""
    opens, closes = window
    length = closes - opens
    if not abs(length - PERIOD / 2) <= WINDOW_SPREAD * PERIOD / 2:
        raise blocks.BlockError(f"a steering window of {1e12 * length:.1f} ps is not one UI within "
                                f"{100 * WINDOW_SPREAD:.0f}%")
    spacing = length / WINDOW_CELLS
    return opens + spacing * (np.arange(POINTS) - LEADING_CELLS + 0.5), spacing


OFFSETS, SPACING = cells(NOMINAL_WINDOW)


def falling_crossings(time, wave, level):
    return blocks.rising_crossings(time, -np.asarray(wave, float), -level)


def clock_edges(time, pin, local, vdd, phase, cycles, complete=True):
    """Median pin lead, window opening and window closing of a phase over cycles.

    The lead is the pin's rising 50% point less the source's; the opening is the local clock's
    first rise from a quarter period ahead of that point, the closing its next fall, both taken
    from the pin's point. Without complete, a cycle whose window has not closed on record is left out.
    """
    time = np.asarray(time, float)
    pins = blocks.rising_crossings(time, pin, vdd / 2)
    rises = blocks.rising_crossings(time, local, vdd / 2)
    falls = falling_crossings(time, local, vdd / 2)
    found = []
    for cycle in cycles:
        nominal = pin_edge(cycle, phase)
        edge = pins[np.argmin(np.abs(pins - nominal))]
        if abs(edge - nominal) > PERIOD / 4:
            raise blocks.BlockError(f"no rising edge at the {phase} pin near {1e9 * nominal:.3f} ns")
        rise = rises[rises > edge - PERIOD / 4][:1]
        fall = falls[falls > rise[0]][:1] if rise.size else rise
        if not fall.size and not complete and time[-1] < edge + PERIOD:
            continue
        if not fall.size or rise[0] > edge + PERIOD / 2 or fall[0] > rise[0] + PERIOD:
            raise blocks.BlockError(f"the {phase} steering clock does not open and close after the pin edge at "
                                    f"{1e9 * edge:.3f} ns")
        found.append((edge - nominal, rise[0] - edge, fall[0] - edge))
    if not found:
        raise blocks.BlockError(f"no {phase} window closed on record")
    return np.median(np.array(found), axis=0)


def pulse_shape(offset, phase, width):
    """Timing of an impulse of the given width centred offset after the pin edge, repeated every period."""
    start = pin_edge(0, phase) + offset - width / 2 - IMPULSE_EDGE / 2
    return f"{start:.6e} {IMPULSE_EDGE:.3e} {IMPULSE_EDGE:.3e} {width - IMPULSE_EDGE:.3e} {PERIOD:.3e}"


def source_lines(name, vdd, offset, phase, width=SPACING):
    """A DC level and one pulse for each of the channel's cells in series on each side, all altered
    between windows, through the CTLE's load resistance at its output common mode. Both pulses start
    on the early cell's offset."""
    common = common_mode(vdd)
    lines = []
    for side, sign in (("p", 1), ("n", -1)):
        node = f"in{side}_{name}_level"
        lines.append(f"vlev{side}_{name} {node} 0 dc {common - sign * BIAS / 2:.7f}")
        for turn in range(PER_CHANNEL):
            lines.append(f"vimp{side}{turn}_{name} in{side}_{name}_pulse{turn} {node} "
                         f"pulse(0 0 {pulse_shape(offset, phase, width)})")
            node = f"in{side}_{name}_pulse{turn}"
        lines.append(f"xsource{side}_{name} {node} in{side}_{name} 0 sky130_fd_pr__res_high_po "
                     "w=1.41 l=6.92 m=4 mult=4")
    return lines


def group_lines(group, vdd):
    """Bias, DAC bias, bench clock pins and clkbuf of one group, with two decoders and demux4s as in rx_afe."""
    lines = [
        f"* group {group}",
        f"iiref_{group} 0 iref_{group} 20u",
        f"riref_{group} iref_{group} 0 1meg",
        f"xbias_{group} iref_{group} ctle_bias_{group} integ_bias_{group} vdd 0 bias",
        f"xctlediode_{group} ctle_bias_{group} ctle_bias_{group} 0 0 sky130_fd_pr__nfet_01v8 w=32 l=0.35 nf=4 "
        "ad=4.64 as=6.96 pd=33.16 ps=35.48",
        f"xdacbias_{group} integ_bias_{group} " + " ".join(f"iunit_{group}{k}" for k in range(8))
        + " vdd 0 dacbias",
        f"cw_integ_bias_{group} integ_bias_{group} 0 20f",
        f"vck_{group} ck_{group}_drive 0 pulse(0 {vdd} {CLOCK_DELAY:.6e} {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e} "
        f"{PERIOD / 2 - CLOCK_EDGE:.3e} {PERIOD:.3e})",
        f"rck_{group} ck_{group}_drive ck_{group} 50",
        f"vckb_{group} ckb_{group}_drive 0 pulse(0 {vdd} {CLOCK_DELAY + PERIOD / 2:.6e} {CLOCK_EDGE:.3e} "
        f"{CLOCK_EDGE:.3e} {PERIOD / 2 - CLOCK_EDGE:.3e} {PERIOD:.3e})",
        f"rckb_{group} ckb_{group}_drive ckb_{group} 50",
        f"xclock_{group} ck_{group} ckb_{group} ck_e_{group} ck_o_{group} sa_e_{group} sa_o_{group} rst_e_{group} "
        f"rst_o_{group} ld_e_{group} ld_o_{group} clk250_{group} vdd 0 clkbuf",
        f"cw_clk250_{group} clk250_{group} 0 10f",
    ]
    for phase in PHASES:
        tag = f"{phase}_{group}"
        outputs = " ".join(f"data_{tag}{k}" for k in range(8))
        lines += [f"xdecoder_{tag} t_{tag}0 t_{tag}1 t_{tag}2 msb_{tag} lsb_{tag} vdd 0 decoder",
                  f"xdemux_{tag} msb_{tag} lsb_{tag} t_{tag}3 ck_{tag} ld_{tag} {outputs} err_out_{tag} vdd 0 demux4"]
        lines += [f"clogic_{tag}{k} data_{tag}{k} 0 10f" for k in range(8)]
        lines.append(f"clogic_{tag}_err err_out_{tag} 0 10f")
        for channel in range(SLOTS):
            unit = channel + (4 if phase == "o" else 0)
            name = f"{group}{phase}{channel}"
            codes = tdac.port_names(f"code_{name}_")
            lines.append(f"x{name} inp_{name} inn_{name} ck_{tag} sa_{tag} rst_{tag} integ_bias_{group} "
                         f"iunit_{group}{unit} {' '.join(codes)} t_{tag}{channel} tb_{tag}{channel} vdd 0 slicer")
            lines += [f"r{code} {code} {'code_high' if level else 'code_low'} 1k"
                      for code, level in zip(codes, tdac.line_levels(0))]
            lines.append(f"cw_t_{tag}{channel} t_{tag}{channel} 0 5f")
    return lines


def deck(header, netlist, parents, vdd, offsets, solver="klu"):
    if solver not in blocks.SOLVERS:
        raise blocks.BlockError(f"solver {solver!r} is not one of {', '.join(blocks.SOLVERS)}")
    lines = ["drupa4 slicer sensitivity, eight channels behind clkbuf", f".include {header}",
             f".include {netlist}"]
    lines += [f".include {path}" for path in parents]
    lines += ["vsupply vdd 0 {vdd}", "vcode code_low 0 0", "vcodehigh code_high 0 {vdd}"]
    for group in GROUPS:
        lines += group_lines(group, vdd)
    lines.append("* slicer inputs")
    for index in range(CHANNELS):
        group, phase, channel = slot(index)
        lines += source_lines(f"{group}{phase}{channel}", vdd, offsets[index], phase)
    lines += [f".options method=gear{' klu' if solver == 'klu' else ''}", ".end", ""]
    return "\n".join(lines)


def name_of(index):
    group, phase, channel = slot(index)
    return f"{group}{phase}{channel}"


def output_of(index):
    group, phase, channel = slot(index)
    return f"t_{phase}_{group}{channel}"


def points_of(index):
    """Offset indices a channel measures: one early and one late cell, so neighbouring cells alternate phases."""
    return [index + CHANNELS * turn for turn in range(PER_CHANNEL)]


def inside(point):
    return LEADING_CELLS <= point < LEADING_CELLS + WINDOW_CELLS


def budget(point):
    """Decisions of a cell's impulse search."""
    return IMPULSE_STEPS if inside(point) else IMPULSE_STEPS + OPENING_STEPS


def channel_plan(index):
    """Plan of a channel: its DC search, then the impulse searches of its early and late cell.

    The first measuring cycle must carry no impulse, because the cells placed at the first pause
    retime the pulses there and a pulse moved earlier loses its edges as breakpoints for one cycle.
    """
    points = points_of(index)
    order = plan([DC_STEPS] + [budget(point) for point in points],
                 [0] + [0 if inside(point) else COARSE_STEPS for point in points])
    if order[0] != 0:
        raise blocks.BlockError(f"channel {name_of(index)} would carry an impulse in its first measuring cycle")
    return order


def plan(steps, waits=None):
    """Search of each measuring cycle (None when every search still waits for a decision).

    steps gives each search's number of decisions, and waits how many decisions of search 0 must
    have been read before each search may start. A search takes a cycle only once the decision of
    its previous cycle has been read, and the free search with the most decisions left goes first,
    so the searches interleave and no cycle is lost while two or more remain.
    """
    left = list(steps)
    waits = [0] * len(left) if waits is None else list(waits)
    if len(waits) != len(left) or any(wait > left[0] for wait in waits):
        raise blocks.BlockError(f"waits {waits} do not fit searches of {left} decisions")
    taken = [[] for _ in left]
    order = []
    while any(left):
        cycle = len(order)
        read = sum(cycle - each >= LATENCY for each in taken[0])
        free = [search for search in range(len(left)) if left[search] and read >= waits[search]
                and not (taken[search] and cycle - taken[search][-1] < LATENCY)]
        if not free:
            order.append(None)
            continue
        search = max(free, key=lambda each: (left[each], -each))
        left[search] -= 1
        taken[search].append(cycle)
        order.append(search)
    return order


def events(cycles):
    """(time, kind, phase, cycle) in time order: each cycle's values are set CHANGE before its pin edge
    and its decision is read SETTLED after it, which is before the values of the cycle after next are set."""
    found = []
    for cycle in range(cycles):
        for phase in PHASES:
            if cycle >= WARMUP:
                found.append((pin_edge(cycle, phase) - CHANGE, "set", phase, cycle))
                found.append((pin_edge(cycle, phase) + SETTLED, "read", phase, cycle))
    found.sort()
    return found


class Session:
    """ngspice in pipe mode: commands in, echoed values out."""

    def __init__(self, folder):
        self.hold = contextlib.ExitStack()
        self.hold.enter_context(cores.slot(cores.chain()))
        try:
            self.log = open(Path(folder) / "session.log", "w", buffering=1)
            self.process = subprocess.Popen(["ngspice", "-p"], cwd=folder, env=cores.environment(),
                                            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                            text=True, bufsize=1)
        except BaseException:
            self.hold.close()
            raise

    def command(self, text):
        self.process.stdin.write(text + "\necho @@done\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise blocks.BlockError("ngspice ended in the middle of the session")
            self.log.write(line)
            if line.startswith("@@done"):
                break
            lowered = line.lower()
            if "error" in lowered or "timestep too small" in lowered or "singular matrix" in lowered:
                raise blocks.BlockError(f"ngspice: {line.strip()}")
            lines.append(line)
        return lines

    def values(self, expressions):
        """The last point of each expression, in order."""
        lets = [f"let probe{k} = ({expression})[length(time) - 1]" for k, expression in enumerate(expressions)]
        echo = "echo @@values " + " ".join(f"$&probe{k}" for k in range(len(expressions)))
        for line in self.command("\n".join(lets + [echo])):
            if line.startswith("@@values"):
                words = line.split()[1:]
                if len(words) != len(expressions):
                    raise blocks.BlockError(f"asked for {len(expressions)} values, got {line.strip()}")
                return [float(word) for word in words]
        raise blocks.BlockError("ngspice echoed no values")

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            pass
        try:
            _, status, usage = os.wait4(self.process.pid, 0)
        finally:
            self.hold.close()
        self.process.returncode = os.waitstatus_to_exitcode(status)
        blocks.SESSIONS.append((time.monotonic(), usage.ru_utime + usage.ru_stime))
        self.log.close()
        if self.process.returncode != 0:
            raise blocks.BlockError(f"ngspice exited with {self.process.returncode}")


class Aperture:
    """Successive approximation of every channel's DC flip point and impulse amplitudes in one transient.

    The cells and the searches are placed once the warm-up cycles have shown the steering window.
    After the warm-up each channel interleaves its DC search with one impulse search at each of its
    offsets on its own plan, and each decision steers that search's next cycle. A search that has
    ended leaves its cycles idle. Every decision goes into the trace with its cycle and values.
    """

    def __init__(self, header, netlist, parents, corner, folder, solver="klu"):
        self.header, self.netlist, self.parents = header, netlist, parents
        self.vdd = kit.CORNERS[corner].vdd
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.solver = solver
        self.orders = [channel_plan(index) for index in range(CHANNELS)]
        self.offsets, self.spacing = OFFSETS, SPACING
        self.dc = self.impulses = None
        self.levels = {}
        self.applied = {}
        self.trace = {index: [] for index in range(CHANNELS)}
        self.phase_windows = {}

    def place(self, window):
        """Cells on a window given from the source's pin edge, the DC search of each channel and the
        impulse search of each offset index."""
        self.offsets, self.spacing = cells(window)
        self.dc = {index: blocks.Successive(*DC_RANGE, DC_STEPS) for index in range(CHANNELS)}
        self.levels = {point: -BIAS for point in range(POINTS) if inside(point)}
        self.impulses = {}
        for point, offset in enumerate(self.offsets):
            guess = guess_hs(offset, window)
            high = min(10 * BIAS / (self.spacing * guess), LIMIT) if guess > 0 and inside(point) else LIMIT
            self.impulses[point] = blocks.Bipolar(high / SPREAD, high, IMPULSE_STEPS, LIMIT, budget(point))

    def windows(self, path, cycles, complete=True):
        """Pin lead and window of each phase from a wrdata file, the window against the pin's own edge."""
        waves = lane.read_waveforms(path)
        found = {}
        for group in GROUPS:
            for pin, phase in (("ck", "e"), ("ckb", "o")):
                names = [f"v({pin}_{group})", f"v(ck_{phase}_{group})"]
                missing = [name for name in names if name not in waves]
                if missing:
                    raise blocks.BlockError(f"{path} holds no {', '.join(missing)}")
                found[(group, phase)] = clock_edges(waves["time"], *(waves[name] for name in names), self.vdd, phase,
                                                    cycles, complete)
        return found

    def search_of(self, index, cycle):
        """The search a channel's cycle serves and its offset index, (search, None) for the DC search
        and (None, None) when idle."""
        order = self.orders[index]
        measuring = cycle - WARMUP
        if measuring < 0 or measuring >= len(order) or order[measuring] is None:
            return None, None
        search = order[measuring]
        if search == 0:
            return self.dc[index], None
        point = points_of(index)[search - 1]
        return self.impulses[point], point

    def level_of(self, index, point):
        """Level an offset's impulse rides on, fixed at its first cycle for a cell outside the window."""
        if point not in self.levels:
            dc = self.dc[index]
            if len(dc.decisions) < COARSE_STEPS:
                raise blocks.BlockError(f"offset {point} starts before its DC search has {COARSE_STEPS} decisions")
            self.levels[point] = dc.candidate() - QUIET_LIFT
        return self.levels[point]

    def apply(self, session, index, cycle):
        """Set a channel for a cycle and note the search whose decision the cycle will carry.

        Each of the channel's cells has its own pulse on a fixed offset, and the late cell's pulse
        rests on the early one's offset while it carries nothing. ngspice arms a pulse's next edge
        only once the time passes the edge it armed before, so a pulse moved earlier would be stepped
        over for a cycle. Here a pulse moves earlier only in a cycle where it carries no impulse.
        """
        name = name_of(index)
        points = points_of(index)
        search, point = self.search_of(index, cycle)
        if search is not None and search.candidate() is None:
            search = None
        level, amplitudes, turn = -BIAS, [0.0] * PER_CHANNEL, None
        if search is not None:
            self.applied[(index, cycle)] = (search, point)
            if point is None:
                level = search.candidate()
            else:
                turn = points.index(point)
                level = self.level_of(index, point)
                amplitudes[turn] = search.candidate()
        _, phase, _ = slot(index)
        common = common_mode(self.vdd)
        lines = [f"alter vlevp_{name} dc = {common + level / 2:.7f}",
                 f"alter vlevn_{name} dc = {common - level / 2:.7f}"]
        for each, amplitude in enumerate(amplitudes):
            shape = pulse_shape(self.offsets[points[each if each == turn else 0]], phase, self.spacing)
            lines += [f"alter @vimpp{each}_{name}[pulse] = [ 0 {amplitude / 2:.7f} {shape} ]",
                      f"alter @vimpn{each}_{name}[pulse] = [ 0 {-amplitude / 2:.7f} {shape} ]"]
        session.command("\n".join(lines))

    def search(self, schedule, stop):
        """One transient that pauses between windows and sets each channel from its searches.

        At the first pause the warm-up so far is written out, and the cells are placed on its windows.
        """
        session = Session(self.folder)
        try:
            session.command("source aperture.sp")
            probes = [f"v({output_of(index)})" for index in range(CHANNELS)]
            probes += [f"v({pin}_{group})" for group in GROUPS for pin in ("ck", "ckb", "ck_e", "ck_o")] + ["v(vdd)"]
            session.command("save " + " ".join(probes))
            session.command("set wr_singlescale\nset wr_vecnames")
            first = True
            for moment, kind, phase, cycle in schedule:
                session.command(f"delete all\nstop when time > {moment:.6e}")
                session.command(f"tran 1p {stop:.6e} 0 {MAX_STEP:.3e}" if first else "resume")
                first = False
                if self.dc is None:
                    session.command("wrdata warmup.dat " + " ".join(probes[CHANNELS:]))
                    found = self.windows(self.folder / "warmup.dat", range(WARMUP), complete=False)
                    self.place(tuple(np.mean([edges[1:] + edges[0] for edges in found.values()], axis=0)))
                members = [index for index in range(CHANNELS) if slot(index)[1] == phase]
                if kind == "set":
                    for index in members:
                        self.apply(session, index, cycle)
                    continue
                levels = session.values([f"v({output_of(index)})" for index in members] + ["v(vdd)"])
                for index, value in zip(members, levels[:-1]):
                    decision = blocks.logic_level(value, levels[-1])
                    search, point = self.applied.pop((index, cycle), (None, None))
                    if search is not None:
                        level = search.candidate() if point is None else self.levels[point]
                        amplitude = 0.0 if point is None else search.candidate()
                        self.trace[index].append([cycle, "dc" if point is None else point, level, amplitude,
                                                  decision])
                        search.update(decision)
            session.command("delete all")
            session.command("resume")
            session.command("rusage totiter accept")
            session.command("wrdata pins.dat " + " ".join(probes))
        finally:
            session.close()

    def result(self):
        """hs(t) at the sixteen cells, referred to the rising 50% point at the CK and CKB pins.

        The window is the mean of the two phases' medians over the measuring cycles, each against
        its own pin.
        """
        cycles = WARMUP + max(map(len, self.orders))
        schedule = events(cycles)
        stop = schedule[-1][0] + 20e-12
        text = deck(self.header, self.netlist, self.parents, self.vdd,
                    [self.offsets[points_of(index)[0]] for index in range(CHANNELS)], self.solver)
        (self.folder / "aperture.sp").write_text(text)
        with memory.slot():
            self.search(schedule, stop)
        found = self.windows(self.folder / "pins.dat", range(WARMUP, cycles))
        lead = np.zeros(POINTS)
        for index in range(CHANNELS):
            group, phase, _ = slot(index)
            lead[points_of(index)] = found[(group, phase)][0]
        self.phase_windows = {phase: tuple(edges[1:]) for (_, phase), edges in found.items()}
        window = tuple(np.mean([edges[1:] for edges in found.values()], axis=0))
        flips = {point: self.dc[index] for index in range(CHANNELS) for point in points_of(index)}
        return blocks.aperture_result(self.offsets - lead, self.spacing, BIAS, flips, self.impulses, window,
                                      self.levels)


def run(header, netlist, parents, corner, folder, solver="klu"):
    """hs(t) at the sixteen cells, referred to the rising 50% point at the CK and CKB pins.

    One deck of eight channels behind one clkbuf with its lane load measures two offsets a
    channel, because reading the deck costs as much CPU as a third of its transient.
    """
    return Aperture(header, netlist, parents, corner, folder, solver).result()


def commit():
    """HEAD of the checkout, marked when tracked files differ from it."""
    def git(*words):
        done = subprocess.run(["git", "-C", str(ROOT), *words], capture_output=True, text=True)
        if done.returncode != 0:
            raise blocks.BlockError(f"git {' '.join(words)}: {done.stderr.strip()}")
        return done.stdout.strip()
    head = git("rev-parse", "HEAD")
    return head + (" with uncommitted changes" if git("status", "--porcelain", "--untracked-files=no") else "")


def summary(result, bench, corner, command, revision):
    return {
        "generated": "by python3 -m drupa4.aperture; rerun the command to remake it",
        "command": command,
        "commit": revision,
        "corner": corner,
        "offset_s": result.offsets.tolist(),
        "hs_per_s": result.hs.tolist(),
        "converged": result.converged.tolist(),
        "bounded": result.bounded.tolist(),
        "floor_per_s": result.floor,
        "window_s": list(map(float, result.window)),
        "phase_windows_s": {phase: list(map(float, window)) for phase, window in bench.phase_windows.items()},
        "impulse_width_s": result.width,
        "level_v": result.levels.tolist(),
        "flip_v": result.flip_levels.tolist(),
        "figures": blocks.aperture_figures(result),
        "trace": {name_of(index): steps for index, steps in bench.trace.items()},
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(kit.CORNERS), default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", type=Path, help="run folder outside signoff (default build/blocks/aperture_CORNER)")
    parser.add_argument("--solver", choices=blocks.SOLVERS, default="klu", help="ngspice's linear solver")
    arguments = parser.parse_args(argv)
    command = " ".join(["python3 -m drupa4.aperture", *(sys.argv[1:] if argv is None else argv)])
    revision = commit()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    place = blocks.files(arguments.corner, arguments.folder or ROOT / "build" / "blocks" / f"aperture_{arguments.corner}")
    bench = Aperture(place.header, place.netlist, place.parents, arguments.corner, place.folder, arguments.solver)
    result = bench.result()
    found = summary(result, bench, arguments.corner, command, revision)
    (place.folder / "hs.json").write_text(json.dumps(found, indent=1) + "\n")
    for name, value in found["figures"].items():
        print(f"{name} = {value:.6g}")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
