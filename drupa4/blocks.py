"""Block measurements on transistors for the model, one JSON file a corner."""

import argparse
import json
import math
import os
import resource
import sys
import threading
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from drupa4 import channel, cores, firstcut, kit, lane
from drupa4.model import latch

ROOT = Path(__file__).resolve().parents[1]
LEAVES = lane.LEAVES
PARENTS = ("slicer", "quad_channel", "quad")
CODES = list(range(16))
OFFSETS = 16
FREQ_STOP = 20e9
# the model sums a pulse of 400 ns, and a grid of 1 MHz resolves it when doubled
FREQ_STEP = 1e6
FREQ_STEP_MAX = 1e6
LOW_FREQ = 1e3
LOW_PHASE = 1e-3
HELD_COUPLING = "1"
DC_SPAN = 0.6
DC_CODE = 0
RESIDUAL_FREQ = 1e9
SOLVERS = ("klu", "sparse")


class BlockError(RuntimeError):
    pass


@dataclass(frozen=True)
class Files:
    header: Path
    netlist: Path
    parents: tuple
    folder: Path


def files(corner, folder):
    """Header and netlist as signoff gives them, or the kit's header and the spice/ leaves outside it."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    parents = tuple(ROOT / "spice" / f"{cell}.spice" for cell in PARENTS)
    if "SIGNOFF_HEADER" in os.environ:
        return Files(Path(os.environ["SIGNOFF_HEADER"]).resolve(), Path(os.environ["SIGNOFF_NETLIST"]).resolve(),
                     parents, folder)
    header = folder / "header.spice"
    header.write_text(kit.header(corner))
    netlist = folder / "netlist.spice"
    netlist.write_text("\n".join((ROOT / "spice" / f"{cell}.spice").read_text() for cell in LEAVES))
    return Files(header, netlist, parents, folder)


# (end, cpu seconds) of each ngspice session of the aperture bench, which runs beside the other parts
SESSIONS = []


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def solver_lines(solver):
    if solver not in SOLVERS:
        raise BlockError(f"solver {solver!r} is not one of {', '.join(SOLVERS)}")
    return [".options klu"] if solver == "klu" else []


def run_deck(deck, folder, name):
    """Run one deck in batch mode; an error line, a failed measurement or a non-zero exit raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    result = cores.ngspice(folder, f"{name}.sp")
    text = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(text)
    for line in text.splitlines():
        lowered = line.strip().lower()
        if lowered.startswith(("error", "fatal")) or "timestep too small" in lowered \
                or "singular matrix" in lowered or ("measure" in lowered and "failed" in lowered):
            raise BlockError(f"{folder / name}.sp: {line.strip()}")
    if result.returncode != 0:
        raise BlockError(f"ngspice exited with {result.returncode} on {folder / name}.sp")
    return text


# decisions and edges

def logic_level(value, vdd):
    """A latch output read as 0 or 1; a level between the rails is an error."""
    if not math.isfinite(value):
        raise BlockError(f"latch output {value} is not a number")
    if value > 0.8 * vdd:
        return 1
    if value < 0.2 * vdd:
        return 0
    raise BlockError(f"latch output {value:.3f} V is not a logic level at VDD = {vdd} V")


def rising_crossings(time, wave, level):
    time = np.asarray(time, float)
    wave = np.asarray(wave, float)
    if time.size != wave.size or time.size < 2:
        raise BlockError("a waveform needs matching time and value vectors of two points or more")
    index = np.flatnonzero((wave[:-1] < level) & (wave[1:] >= level))
    if index.size == 0:
        raise BlockError(f"the waveform never rises through {level:g}")
    t0, t1, v0, v1 = time[index], time[index + 1], wave[index], wave[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


# flip-point search

class Successive:
    """Successive approximation of one flip point: each decision halves the range for the next level.

    Decisions must rise with the level. The halving is arithmetic, or geometric for an amplitude
    searched over decades. A search whose decisions were all 0 up to limit has no flip.
    """

    def __init__(self, low, high, steps, geometric=False, limit=math.inf):
        if not low < high or steps < 1:
            raise BlockError("a search needs low < high and at least one step")
        if geometric and low <= 0:
            raise BlockError("a geometric search needs positive levels")
        self.low, self.high, self.steps = low, high, steps
        self.geometric, self.limit = geometric, limit
        self.decisions = []

    def candidate(self):
        if self.geometric:
            return math.sqrt(self.low * self.high)
        return 0.5 * (self.low + self.high)

    def update(self, decision):
        if decision not in (0, 1):
            raise BlockError(f"decision {decision!r} is neither 0 nor 1")
        if len(self.decisions) >= self.steps:
            raise BlockError("the search has taken all its steps")
        level = self.candidate()
        self.decisions.append((level, decision))
        if decision:
            self.high = level
        else:
            self.low = level

    @property
    def no_flip(self):
        return len(self.decisions) == self.steps and not any(decision for _, decision in self.decisions) \
            and self.high >= self.limit

    def result(self):
        """Middle of the final range and its width; a range that never saw both decisions raises."""
        if len(self.decisions) < self.steps:
            raise BlockError(f"the search took {len(self.decisions)} of its {self.steps} steps")
        outcomes = {decision for _, decision in self.decisions}
        if outcomes != {0, 1}:
            side = "above" if outcomes == {0} else "below"
            raise BlockError(f"the flip lies {side} the searched range {self.low:.6g} to {self.high:.6g}")
        return self.candidate(), self.high - self.low


class Bipolar:
    """Signed impulse amplitude that just flips a decision held below its flip point.

    A flip in either sign reads as decision 1. The guessed sign is halved geometrically over
    [low, high], or opened with one impulse at the limit when high is the limit. A sign that stays
    quiet at the limit hands over to the other sign, which opens the same way over a range of the
    same spread below the limit. A sign ends once a flip and a quiet amplitude lie within the
    ratio that steps halvings leave of the first range, and the whole search ends after budget
    decisions.
    """

    def __init__(self, low, high, steps, limit, budget, sign=1):
        if not 0 < low < high <= limit or steps < 1 or budget < 1:
            raise BlockError("a bipolar search needs 0 < low < high <= limit, a step and a budget")
        if sign not in (1, -1):
            raise BlockError(f"sign {sign!r} is neither 1 nor -1")
        self.low, self.high, self.limit = float(low), float(high), float(limit)
        self.steps, self.budget, self.sign = steps, budget, sign
        self.ratio = (high / low) ** (0.5 ** steps)
        self.decisions = []

    def bracket(self, sign):
        """Largest quiet and smallest flipping magnitude tried in one sign, 0 and inf when none."""
        quiet = [abs(level) for level, decision in self.decisions if level * sign > 0 and not decision]
        flips = [abs(level) for level, decision in self.decisions if level * sign > 0 and decision]
        quiet, flip = max(quiet, default=0.0), min(flips, default=math.inf)
        if quiet >= flip:
            raise BlockError(f"a flip at {sign * flip:.6g} V lies below a quiet {sign * quiet:.6g} V")
        return quiet, flip

    def narrow(self, lower, upper):
        return upper / lower <= self.ratio * (1 + 1e-9)

    def resolved(self, sign):
        quiet, flip = self.bracket(sign)
        return quiet > 0 and self.narrow(quiet, flip)

    def deaf(self, sign):
        return self.bracket(sign)[0] >= self.limit

    def candidate(self):
        """Signed amplitude of the next decision, or None once the search has ended."""
        if len(self.decisions) >= self.budget:
            return None
        for sign in (self.sign, -self.sign):
            if self.resolved(sign):
                return None
            if not self.deaf(sign):
                break
        else:
            return None
        quiet, flip = self.bracket(sign)
        low, high = (self.low, self.high) if sign == self.sign else (self.limit * self.low / self.high, self.limit)
        lower = quiet if quiet > 0 else low
        upper = flip if flip < math.inf else high
        if flip < math.inf:
            return None if self.narrow(lower, upper) else sign * math.sqrt(lower * upper)

        # nothing flipped yet: open at the limit, and again once the range has closed below it
        if (high >= self.limit and quiet == 0) or self.narrow(lower, upper):
            return sign * self.limit
        return sign * math.sqrt(lower * upper)

    def update(self, decision):
        if decision not in (0, 1):
            raise BlockError(f"decision {decision!r} is neither 0 nor 1")
        level = self.candidate()
        if level is None:
            raise BlockError("the search has ended")
        self.decisions.append((level, decision))

    def result(self):
        """Signed flip amplitude and the width of its bracket; inf for a cell quiet at the limit in both
        signs and nan for a search that ended without either."""
        for level, decision in self.decisions:
            number = isinstance(level, float) and math.isfinite(level)
            if decision not in (0, 1) or not (number and 0 < abs(level) <= self.limit):
                raise BlockError(f"decision {decision!r} at {level!r} V is not a search step")
        flipped = [sign for sign in (1, -1) if self.bracket(sign)[1] < math.inf]
        if len(flipped) == 2:
            raise BlockError("the search flipped in both signs")
        if flipped and self.resolved(flipped[0]):
            quiet, flip = self.bracket(flipped[0])
            return flipped[0] * math.sqrt(quiet * flip), flip - quiet
        if not flipped and self.deaf(1) and self.deaf(-1):
            return math.inf, math.nan
        return math.nan, math.nan


# sensitivity function

def sensitivity(flip_levels, bias_level, amplitudes, width):
    """hs at each offset from the signed impulse amplitude that just flips the decision.

    The impulse rides on bias_level, one level or one for each offset, so it must lift the
    integral by the distance to the DC flip point: amplitude * width * hs = flip - bias, and a
    negative amplitude gives a negative hs. An offset without a flip amplitude (inf or nan)
    gets hs = 0.
    """
    flip_levels = np.asarray(flip_levels, float)
    amplitudes = np.asarray(amplitudes, float)
    if flip_levels.shape != amplitudes.shape or flip_levels.ndim != 1 or flip_levels.size == 0:
        raise BlockError("flip levels and amplitudes must be equal 1-D arrays")
    if not width > 0:
        raise BlockError("impulse width must be positive")
    lift = flip_levels - bias_level
    if np.any(~np.isfinite(lift)) or np.any(lift <= 0):
        raise BlockError("every DC flip point must lie above the bias level")
    hs = np.zeros(amplitudes.size)
    flipped = np.isfinite(amplitudes)
    if np.any(amplitudes[flipped] == 0):
        raise BlockError("a flipping amplitude cannot be zero")
    hs[flipped] = lift[flipped] / (amplitudes[flipped] * width)
    return hs


def integral(offsets, hs):
    """Sum of hs over cells one spacing wide centred on uniformly spaced offsets."""
    offsets, hs = checked_aperture(offsets, hs)
    return float(np.sum(hs) * (offsets[1] - offsets[0]))


def outside(offsets, hs, window, bounds=None):
    """Share of the integral of hs that lies outside the window (open, close).

    hs is held constant over each cell, so a cell that straddles an edge counts its area in
    proportion to its overlap with the window. The bench puts both edges on cell boundaries,
    where that split is exact. Outside the window each cell counts by its magnitude, or by its
    entry in bounds where that is larger, so a negative cell or one known only to lie below a
    bound adds to the share and never cancels it.
    """
    offsets, hs = checked_aperture(offsets, hs)
    opens, closes = checked_window(offsets, window)
    bounds = np.zeros(hs.size) if bounds is None else np.asarray(bounds, float)
    if bounds.shape != hs.shape or not np.all(np.isfinite(bounds)) or np.any(bounds < 0):
        raise BlockError("bounds must hold one finite magnitude for each offset")
    spacing = offsets[1] - offsets[0]
    overlap = np.clip(np.minimum(offsets + spacing / 2, closes) - np.maximum(offsets - spacing / 2, opens), 0, None)
    area = np.sum(hs) * spacing
    if not area > 0:
        raise BlockError("hs has no positive area")
    return float(np.sum(np.maximum(np.abs(hs), bounds) * (spacing - overlap)) / area)


def centroid(offsets, hs):
    offsets, hs = checked_aperture(offsets, hs)
    if not np.sum(hs) > 0:
        raise BlockError("hs has no positive area")
    return float(np.sum(offsets * hs) / np.sum(hs))


def equivalent_width(offsets, hs):
    """Area over peak: one UI for a boxcar of one UI."""
    offsets, hs = checked_aperture(offsets, hs)
    if not np.max(hs) > 0:
        raise BlockError("hs has no positive peak")
    return integral(offsets, hs) / float(np.max(hs))


def checked_aperture(offsets, hs):
    offsets = np.asarray(offsets, float)
    hs = np.asarray(hs, float)
    if offsets.ndim != 1 or offsets.shape != hs.shape or offsets.size < 2:
        raise BlockError("offsets and hs must be equal 1-D arrays of two points or more")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(hs))):
        raise BlockError("offsets or hs hold a value that is not finite")
    steps = np.diff(offsets)
    if np.any(steps <= 0) or np.ptp(steps) > 1e-6 * steps[0]:
        raise BlockError("offsets must rise uniformly")
    return offsets, hs


def checked_window(offsets, window):
    """The steering window's opening and closing edge, both inside the cells of offsets."""
    try:
        opens, closes = (float(edge) for edge in window)
    except (TypeError, ValueError):
        raise BlockError(f"the window {window!r} is not a pair of edges") from None
    if not (math.isfinite(opens) and math.isfinite(closes)):
        raise BlockError("a window edge is not finite")
    if not opens < closes:
        raise BlockError(f"the window opens at {opens:.4g} s, not before it closes at {closes:.4g} s")
    spacing = offsets[1] - offsets[0]
    if opens < offsets[0] - spacing / 2 or closes > offsets[-1] + spacing / 2:
        raise BlockError("the window reaches past the measured cells")
    return opens, closes


@dataclass
class ApertureResult:
    offsets: np.ndarray
    hs: np.ndarray
    width: float
    bias: float
    flip_levels: np.ndarray
    amplitudes: np.ndarray
    resolution: np.ndarray
    window: tuple
    floor: float
    levels: np.ndarray

    @property
    def converged(self):
        """Offsets whose search flipped in either sign or stayed quiet at the limit in both."""
        return ~np.isnan(self.amplitudes)

    @property
    def bounded(self):
        """Offsets quiet at the limit in both signs, whose hs = 0 stands for |hs| below the floor."""
        return np.isinf(self.amplitudes)


def aperture_result(offsets, width, bias, dc_searches, impulse_searches, window, levels=None):
    """hs(t) from finished searches: dc_searches maps offset index to Successive, impulse_searches to Bipolar.

    window gives the steering clock's two edges on the same time axis as offsets. Each impulse rode
    on bias below zero, or on the level that levels maps its offset index to. The floor is the
    largest |hs| that a quiet impulse at the limit leaves unseen, over the bounded offsets, or
    when none is bounded over those whose search tried the limit, or else over all.
    """
    count = len(offsets)
    levels = {} if levels is None else levels
    flips, amplitudes, resolution = np.zeros(count), np.zeros(count), np.zeros(count)
    limits, riding, tried = np.zeros(count), np.full(count, -float(bias)), np.zeros(count, bool)
    for index in range(count):
        if not isinstance(dc_searches.get(index), Successive):
            raise BlockError(f"no DC search for offset {index}")
        search = impulse_searches.get(index)
        if not isinstance(search, Bipolar):
            raise BlockError(f"no impulse search for offset {index}")
        flips[index], _ = dc_searches[index].result()
        amplitudes[index], resolution[index] = search.result()
        limits[index] = search.limit
        tried[index] = any(abs(level) >= search.limit for level, _ in search.decisions)
        if index in levels:
            riding[index] = levels[index]
    if not np.all(np.isfinite(riding)):
        raise BlockError("an impulse level is not finite")
    hs = sensitivity(flips, riding, amplitudes, width)
    floors = (flips - riding) / (limits * width)
    for chosen in (np.isinf(amplitudes), tried, np.ones(count, bool)):
        if chosen.any():
            floor = float(np.max(floors[chosen]))
            break
    order = np.argsort(offsets)
    offsets = np.asarray(offsets, float)[order]
    # the cells are placed on a uniform grid; the measured pin lead shifts them by at most a few fs apart
    grid = offsets[0] + (offsets[-1] - offsets[0]) / (count - 1) * np.arange(count)
    if np.max(np.abs(grid - offsets)) > 1e-12:
        raise BlockError("the measured offsets are not uniform within 1 ps")
    window = checked_window(grid, window)
    return ApertureResult(grid, hs[order], width, bias, flips[order], amplitudes[order], resolution[order], window,
                          floor, riding[order])


def window_figures(offsets, hs, converged, bounded, floor, window):
    """Converged offsets, those bounded by the floor, the floor, the integral of hs, its share outside the
    steering window with bounded cells at the floor, the window's edges, and how far the farther edge
    lies from a cell boundary."""
    offsets, hs = checked_aperture(offsets, hs)
    flags = []
    for name, values in (("converged", converged), ("bounded", bounded)):
        values = np.asarray(values)
        if values.shape != offsets.shape or values.dtype != bool:
            raise BlockError(f"{name} must hold one true or false for each offset")
        flags.append(values)
    converged, bounded = flags
    if np.any(bounded & ~converged):
        raise BlockError("a bounded offset must count as converged")
    flipped = converged & ~bounded
    if np.any(hs[~flipped] != 0) or np.any(hs[flipped] == 0):
        raise BlockError("hs must be nonzero exactly where the search flipped")
    if not (isinstance(floor, (int, float)) and math.isfinite(floor) and floor > 0):
        raise BlockError(f"the hs floor {floor!r} is not a positive number")
    opens, closes = checked_window(offsets, window)
    spacing = offsets[1] - offsets[0]
    cells = (np.array([opens, closes]) - offsets[0] + spacing / 2) / spacing
    off_cell = spacing * np.abs(cells - np.round(cells))
    return {
        "hs_points": int(np.count_nonzero(converged)),
        "hs_no_flip": int(np.count_nonzero(bounded)),
        "hs_floor_per_ns": 1e-9 * floor,
        "hs_integral": integral(offsets, hs),
        "hs_outside": outside(offsets, hs, (opens, closes), np.where(bounded, floor, 0.0)),
        "hs_window_open_ps": 1e12 * opens,
        "hs_window_close_ps": 1e12 * closes,
        "hs_edge_off_cell_ps": 1e12 * float(np.max(off_cell)),
    }


def aperture_figures(result):
    figures = window_figures(result.offsets, result.hs, result.converged, result.bounded, result.floor,
                             result.window)
    figures.update({
        "hs_centroid_ps": 1e12 * centroid(result.offsets, result.hs),
        "hs_width_ps": 1e12 * equivalent_width(result.offsets, result.hs),
        "dc_flip_mean_mv": 1e3 * float(np.mean(result.flip_levels)),
        "dc_flip_spread_mv": 1e3 * float(np.ptp(result.flip_levels)),
        "hs_lift_min_mv": 1e3 * float(np.min(result.flip_levels - result.levels)),
    })
    for offset, hs in zip(result.offsets, result.hs):
        label = f"{1e12 * offset:.0f}".replace("-", "m")
        figures[f"hs_{label}ps_per_ns"] = hs * 1e-9
    return figures


def record_window_figures(record):
    """window_figures of the aperture in a block record, synthetic ones included."""
    aperture = record.get("aperture") if isinstance(record, dict) else None
    if not isinstance(aperture, dict):
        raise BlockError("missing key aperture")
    offsets = finite_array(record, "aperture.offset_s", (OFFSETS,))
    hs = finite_array(record, "aperture.hs_per_s", (OFFSETS,))
    flags = []
    for name in ("converged", "bounded"):
        values = aperture.get(name)
        if not isinstance(values, list) or not all(isinstance(each, bool) for each in values):
            raise BlockError(f"aperture.{name} must be a list of true and false")
        flags.append(np.array(values, bool))
    floor = float(finite_array(record, "aperture.floor_per_s", ()))
    window = finite_array(record, "aperture.window_s", (2,))
    return window_figures(offsets, hs, *flags, floor, window)


# ac of channel and ctle

def uniform_grid(freq, step):
    """The swept frequencies as an exact multiple of step, checked against what ngspice reports."""
    freq = np.asarray(freq, float)
    grid = step * np.round(freq / step)
    if np.any(np.abs(grid - freq) > 1e-6 * step) or np.any(np.diff(grid) != step) or grid[0] != step:
        raise BlockError("the ac sweep is not a uniform grid from its first step")
    return np.concatenate(([0.0], grid))


def with_dc(response, dc):
    """A response swept from its first step, with its value at 0 Hz in front.

    dc is the response at LOW_FREQ, which must be real within LOW_PHASE, so the pulse's
    area comes from a measured point rather than from the first step held down to 0 Hz.
    """
    response = np.asarray(response, complex)
    dc = complex(dc)
    if dc.real == 0 or abs(dc.imag) > LOW_PHASE * abs(dc.real):
        raise BlockError(f"the response at {LOW_FREQ:g} Hz, {dc:.6g}, is not real; it is not the flat low end")
    return np.concatenate(([dc.real], response))


def model_deck(deck, coupling=HELD_COUPLING):
    """The first-cut ac deck with the board's coupling capacitors raised and only the four ports kept.

    The model leaves baseline wander out, so the coupling must not bend the low end that the
    pulse is summed over; at 1 F its corner lies near 2 mHz. The capacitors still block DC,
    so the pads keep their common mode from the termination. An ac sweep keeps every node's
    vector unless told otherwise, which on the fine grid takes gigabytes.
    """
    lines = deck.splitlines()
    held = [index for index, line in enumerate(lines) if line.split()[:1] in (["ccouplep"], ["ccouplen"])]
    if len(held) != 2 or lines.count(".control") != 1:
        raise BlockError("the first-cut ac deck no longer holds two coupling capacitors and one control block")
    for index in held:
        lines[index] = " ".join(lines[index].split()[:3] + [coupling])
    lines.insert(lines.index(".control") + 1, "save padp padn outp outn")
    return "\n".join(lines) + "\n"


def run_ac(place, folder, route, codes, **sweep):
    """Frequency, pad response and CTLE responses of the first-cut ac deck with the coupling held."""
    deck = model_deck(firstcut.ac_deck(place.header, place.netlist, route=route, load=lane.ctle_load(),
                                          codes=codes, **sweep))
    folder = Path(folder)
    for old in [folder / "channel.txt"] + [folder / f"ctle_{code}.txt" for code in codes]:
        old.unlink(missing_ok=True)
    channel.run_ngspice(deck, folder, "firstcut")
    freq, pad = channel.read_complex(folder / "channel.txt")
    ctle = []
    for code in codes:
        code_freq, response = channel.read_complex(folder / f"ctle_{code}.txt")
        if code_freq.shape != freq.shape or np.any(code_freq != freq):
            raise BlockError(f"code {code} was swept on another grid")
        ctle.append(response)
    return freq, pad, np.array(ctle)


def ac_responses(place, folder, step=FREQ_STEP):
    """Channel responses of both routes and the loaded CTLE response of every code on one grid from 0 Hz."""
    points = int(round(FREQ_STOP / step))
    found = {}
    for route, codes in (("long", CODES), ("short", [0])):
        freq, pad, ctle = run_ac(place, Path(folder) / route, route, codes, start=step, stop=step * points,
                                 points=points)
        # ngspice writes a single point for a linear sweep of two, and the reader wants a table
        _, low_pad, low_ctle = run_ac(place, Path(folder) / f"{route}_low", route, codes, start=LOW_FREQ,
                                      stop=3 * LOW_FREQ, points=3)
        found[route] = (uniform_grid(freq, step), with_dc(pad, low_pad[0]),
                        np.array([with_dc(row, low[0]) for row, low in zip(ctle, low_ctle)]))
    freq, long_pad, ctle = found["long"]
    short_freq, short_pad, _ = found["short"]
    if not np.array_equal(freq, short_freq):
        raise BlockError("the two routes were swept on different grids")
    return freq, long_pad, short_pad, ctle


def front_end_lines(code, short=False):
    """rx_term and the CTLE on padp and padn, bias from the bench reference, static code and short_en pins."""
    lines = ["vsupply vdd 0 {vdd}", "ireference 0 iref dc 20u", "rreference iref 0 1meg",
             "xbias iref ctle_bias integ_bias vdd 0 bias",
             "xterm padp padn vtt vdd 0 rx_term",
             "xctle padp padn outp outn code0 code1 code2 code3 short_en vtt ctle_bias vdd 0 ctle"]
    for bit in range(4):
        level = "{vdd}" if code >> bit & 1 else "0"
        lines += [f"vcode{bit} code{bit}_drive 0 dc {level}", f"rcode{bit} code{bit}_drive code{bit} 1k"]
    lines += [f"vshort short_en_drive 0 dc {'{vdd}' if short else '0'}", "rshort short_en_drive short_en 1k"]
    return lines


def short_load_lines():
    """The lane's load on the CTLE output with the short switch driven by short_en as in rx_afe."""
    load = lane.ctle_load().splitlines()
    switch = [line for line in load if line.startswith("xloadshort")]
    if len(switch) != 2:
        raise BlockError("the lane's CTLE load no longer holds the two short switch devices")
    kept = [line for line in load if not line.startswith("xloadshort")]
    kept += [
        "xloadshortn outp short_en outn 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "xloadshortp outp short_enb outn vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58",
        "xloadinvn short_enb short_en 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42",
        "xloadinvp short_enb short_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 "
        "ps=2.26",
    ]
    return kept


def short_residual(place, folder, code=0, freq=RESIDUAL_FREQ):
    """|slicer input / pad| at freq with short_en high, at the code the logic holds while trimming."""
    lines = [f"drupa4 short residual, ctle code {code}, short_en high", f".include {place.header}",
             f".include {place.netlist}", "vsourcep sourcep 0 dc 0 ac 1", "vsourcen sourcen 0 dc 0 ac -1",
             "rsourcep sourcep launchp 50", "rsourcen sourcen launchn 50", "ccouplep launchp padp 100n",
             "ccouplen launchn padn 100n"]
    lines += front_end_lines(code, short=True) + short_load_lines() + solver_lines("klu")
    lines += [".control", f"ac lin 1 {freq:g} {freq:g}", "let residual = mag((v(outp) - v(outn)) / (v(padp) - v(padn)))",
              "print residual", ".endc", ".end", ""]
    text = run_deck("\n".join(lines), folder, "residual")
    return printed(text, "residual")


def printed(text, name):
    """The last `name = number` that ngspice printed."""
    value = None
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0].lower() == name and words[1] == "=":
            try:
                value = float(words[2])
            except ValueError:
                raise BlockError(f"{name} is not a number: {line.strip()}") from None
    if value is None or not math.isfinite(value):
        raise BlockError(f"ngspice printed no value for {name}")
    return value


def ctle_dc(place, folder, code=DC_CODE, span=DC_SPAN, drive=1.5, step=0.05):
    """DC transfer from the differential pad to the loaded CTLE output, at the pad levels of a source sweep.

    The termination is 42 to 59 ohm over the corners, so a 50 ohm source swept over +-1.5 V
    covers +-0.6 V at the pad everywhere.
    """
    lines = [f"drupa4 ctle dc transfer, code {code}", f".include {place.header}", f".include {place.netlist}",
             "vsweep sweepp sweepn 0", "rsweepp sweepp padp 50", "rsweepn sweepn padn 50"]
    lines += front_end_lines(code) + lane.ctle_load().splitlines() + solver_lines("klu")
    lines += [".control", f"dc vsweep {-drive:g} {drive:g} {step:g}", "let pad = v(padp) - v(padn)",
              "let out = v(outp) - v(outn)", "wrdata dc.txt pad out", ".endc", ".end", ""]
    target = Path(folder) / "dc.txt"
    target.unlink(missing_ok=True)
    run_deck("\n".join(lines), folder, "ctle_dc")
    table = channel.read_columns(target, 4)
    pad, out = table[:, 1], table[:, 3]
    if np.any(np.diff(pad) <= 0) or pad[0] > -span or pad[-1] < span:
        raise BlockError(f"the pad sweep from {pad[0]:.3f} to {pad[-1]:.3f} V does not rise over +-{span} V")
    return pad, out


# dac

DAC_CODES = (-33, 33)
DAC_END_CODES = (-256, 255)
DAC_WARMUP = 8
DAC_SETTLE = 3
# a jump wider than the +-33 codes leaves the DAC's gate line off by tens of LSB for several
# windows, so such a code is read only from its ninth window, as the dac bench does
DAC_SETTLE_FAR = 8
DAC_ROUNDS = 2
DAC_LEVELS = 8
# the flip of a channel moves by up to about 0.1 mV with its recent decisions
DAC_TOLERANCE = 0.2e-3
# the lane's largest time step: the LSB divides the distance between two flips by 66 codes
DAC_MAX_STEP = 20e-12
DAC_NEAR_HALF_WIDTH = 16e-3
# The end codes sit 0.7 to 2.7% inside the line through the clocked +-33 codes over the corners
# (the integrator pair's compression), so their first staircases start 1.5% in and reach 5% of the
# threshold either way; a staircase that holds no flip is moved out by the search, at a deck's cost.
DAC_END_BEND = 0.985
DAC_END_SPREAD = 0.05


def dac_search(place, corner, folder, starts, half_width, rounds=DAC_ROUNDS, solver="klu", name="dac"):
    """Clocked flip point of each code at the slicer input, on one slicer channel, as {code: (low, high)}.

    The staircases are those of the tdac threshold bench, with the real bias block in place of
    its bench current. The codes run in the order of starts, each after its settling windows.
    """
    from drupa4 import slicer_deck as bench

    vdd = kit.CORNERS[corner].vdd
    options = solver_lines(solver)
    count = [0]

    def simulate(plan):
        first = next(iter(plan))
        levels = [starts[first]] * DAC_WARMUP
        sequence = [first] * DAC_WARMUP
        keys = []
        previous = first
        for code, staircase in plan.items():
            settle = DAC_SETTLE if abs(code - previous) <= DAC_CODES[1] - DAC_CODES[0] else DAC_SETTLE_FAR
            levels += [staircase[0]] * settle + list(staircase)
            sequence += [code] * (len(staircase) + settle)
            keys.append((code, len(levels) - len(staircase), len(staircase)))
            previous = code
        cycles = range(1, len(levels) + 1)
        body = "\n".join([
            "ireference 0 iref dc 20u", "rreference iref 0 1meg", "xbias iref ctle_bias integ_bias vdd_bench 0 bias",
            bench.unit_lines({0}),
            bench.clock_lines(vdd, len(levels) + 1),
            bench.input_lines(corner, levels),
            bench.code_lines(corner, "c", sequence),
            bench.quad_lines("c", 0),
            bench.partner_lines(corner),
        ])
        count[0] += 1
        deck = "\n".join([f"drupa4 dac threshold staircase {name} {count[0]}", f".include {place.header}",
                          f".include {place.netlist}", *[f".include {path}" for path in place.parents],
                          bench.supply_lines(vdd), body, *options, ".control", f"let vdd_level = {vdd}", "print vdd_level",
                          f"tran 2p {bench.window_end(len(levels)) + bench.PERIOD:.6g} 0 {DAC_MAX_STEP:.3g}",
                          bench.sample_lines("c", cycles), ".endc", ".end", ""])
        text = run_deck(deck, folder, f"{name}{count[0]}")
        outcomes = bench.decisions(text, "c", cycles)
        return {code: outcomes[start:start + size] for code, start, size in keys}

    return bench.search(simulate, starts, half_width, rounds, DAC_LEVELS, DAC_TOLERANCE)


def dac_lsb(place, corner, folder, codes=DAC_CODES, rounds=DAC_ROUNDS, solver="klu"):
    """Clocked LSB at the slicer input from the flip points of two codes, on one slicer channel.

    Returns the LSB, the flip point of each code and its bracket width.
    """
    from drupa4 import slicer_deck as bench

    vdd = kit.CORNERS[corner].vdd
    starts = {code: bench.guess(code, vdd) for code in codes}
    brackets = dac_search(place, corner, folder, starts, DAC_NEAR_HALF_WIDTH, rounds, solver)
    flips = {code: 0.5 * (low + high) for code, (low, high) in brackets.items()}
    widths = {code: high - low for code, (low, high) in brackets.items()}
    low, high = min(codes), max(codes)
    return (flips[high] - flips[low]) / (high - low), flips, widths


def end_starts(flips, codes=DAC_END_CODES, bend=DAC_END_BEND):
    """First guesses of the end codes' flips: the line through the two clocked codes, bent out by bend."""
    low, high = min(flips), max(flips)
    if not flips[high] > flips[low]:
        raise BlockError(f"the clocked threshold at code {high} is not above that at code {low}")
    slope = (flips[high] - flips[low]) / (high - low)
    centre = flips[low] - slope * low
    return {code: centre + bend * slope * code for code in codes}


def dac_transfer(place, corner, folder, rounds=DAC_ROUNDS, solver="klu"):
    """Clocked flip points of the +-33 codes and of the end codes, with the LSB of the +-33 codes.

    Returns the LSB, the flip point of each code and its bracket width, codes rising.
    """
    lsb, flips, widths = dac_lsb(place, corner, folder, DAC_CODES, rounds, solver)
    starts = end_starts(flips)
    spread = DAC_END_SPREAD * max(abs(value) for value in starts.values())
    brackets = dac_search(place, corner, folder, starts, spread, rounds, solver, name="dac_end")
    flips.update({code: 0.5 * (low + high) for code, (low, high) in brackets.items()})
    widths.update({code: high - low for code, (low, high) in brackets.items()})
    order = sorted(flips)
    return lsb, {code: flips[code] for code in order}, {code: widths[code] for code in order}


# the file handed to the model

def finite_array(record, path, shape=None):
    """A nested key as a float array; missing, ragged, wrongly shaped or non-finite values raise."""
    value = record
    for key in path.split("."):
        if not isinstance(value, dict) or key not in value:
            raise BlockError(f"missing key {path}")
        value = value[key]
    try:
        array = np.array(value, dtype=float)
    except (TypeError, ValueError):
        raise BlockError(f"{path} is not an array of numbers") from None
    if shape is not None and array.shape != shape:
        raise BlockError(f"{path} has shape {array.shape}, expected {shape}")
    if not np.all(np.isfinite(array)):
        raise BlockError(f"{path} holds a value that is not finite")
    return array


def validate(record):
    """Check a block record against the schema; return it unchanged or raise BlockError."""
    if not isinstance(record, dict):
        raise BlockError("a block record is a JSON object")
    if record.get("corner") not in kit.CORNERS:
        raise BlockError(f"corner {record.get('corner')!r} is not one of {', '.join(kit.CORNERS)}")
    vdd = finite_array(record, "vdd", ())
    if not vdd > 0:
        raise BlockError("vdd must be positive")
    freq = finite_array(record, "freq_hz")
    if freq.ndim != 1 or freq.size < 2 or freq[0] != 0:
        raise BlockError("freq_hz must start at 0 Hz")
    steps = np.diff(freq)
    if np.any(steps <= 0) or np.ptp(steps) > 1e-9 * steps[0]:
        raise BlockError("freq_hz is not a uniform grid")
    if steps[0] > FREQ_STEP_MAX * (1 + 1e-9) or freq[-1] < FREQ_STOP * (1 - 1e-9):
        raise BlockError(f"freq_hz must reach {FREQ_STOP / 1e9:g} GHz in steps of at most {FREQ_STEP_MAX / 1e6:g} MHz")
    for route in ("long", "short"):
        for part in ("re", "im"):
            finite_array(record, f"channel.{route}.{part}", freq.shape)
    codes = finite_array(record, "ctle.codes")
    if codes.tolist() != CODES:
        raise BlockError("ctle.codes must be 0 to 15")
    for part in ("re", "im"):
        finite_array(record, f"ctle.{part}", (len(CODES), freq.size))
    code = finite_array(record, "ctle_dc.code", ())
    if code not in CODES:
        raise BlockError(f"ctle_dc.code {code} is not a CTLE code")
    pad = finite_array(record, "ctle_dc.input_v")
    finite_array(record, "ctle_dc.output_v", pad.shape)
    if pad.ndim != 1 or pad.size < 2 or np.any(np.diff(pad) <= 0):
        raise BlockError("ctle_dc.input_v must rise")
    if pad[0] > -DC_SPAN + 1e-9 or pad[-1] < DC_SPAN - 1e-9:
        raise BlockError("ctle_dc.input_v must cover +-0.6 V")
    record_window_figures(record)
    for name in ("aperture.impulse_width_s", "aperture.bias_v"):
        if not finite_array(record, name, ()) > 0:
            raise BlockError(f"{name} must be positive")
    finite_array(record, "dac.zero_v", ())
    codes = finite_array(record, "dac.codes")
    if codes.tolist() != list(latch.TRANSFER_CODES):
        raise BlockError(f"dac.codes must be {', '.join(map(str, latch.TRANSFER_CODES))}")
    thresholds = finite_array(record, "dac.threshold_v", codes.shape)
    try:
        latch.fit_transfer(codes, thresholds)
    except ValueError as fault:
        raise BlockError(f"dac.threshold_v: {fault}") from None
    if not finite_array(record, "short_residual", ()) >= 0:
        raise BlockError("short_residual is a magnitude")
    source = record.get("source")
    if not isinstance(source, dict) or not all(isinstance(source.get(key), str)
                                               for key in ("command", "corner", "netlist")):
        raise BlockError("source must name the command, the corner and the netlist")
    if source["netlist"] != "schematic" or source["corner"] != record["corner"]:
        raise BlockError("source must say schematic and the record's own corner")
    return record


def write(path, record):
    validate(record)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(json.dumps(record, allow_nan=False) + "\n")


def read(path):
    try:
        record = json.loads(Path(path).read_text())
    except (OSError, ValueError) as fault:
        raise BlockError(f"cannot read {path}: {fault}") from None
    return validate(record)


def record(corner, freq, long_pad, short_pad, ctle, dc_code, dc_pad, dc_out, aperture, thresholds, zero, residual,
           command):
    """The model's input record; thresholds maps the DAC codes of the transfer to their clocked flips."""
    return {
        "corner": corner,
        "vdd": kit.CORNERS[corner].vdd,
        "freq_hz": [float(value) for value in freq],
        "channel": {route: {"re": response.real.tolist(), "im": response.imag.tolist()}
                    for route, response in (("long", long_pad), ("short", short_pad))},
        "ctle": {"codes": CODES, "re": np.real(ctle).tolist(), "im": np.imag(ctle).tolist()},
        "ctle_dc": {"code": dc_code, "input_v": list(map(float, dc_pad)), "output_v": list(map(float, dc_out))},
        "aperture": {"offset_s": aperture.offsets.tolist(), "hs_per_s": aperture.hs.tolist(),
                     "converged": aperture.converged.tolist(), "bounded": aperture.bounded.tolist(),
                     "floor_per_s": aperture.floor, "window_s": list(map(float, aperture.window)),
                     "impulse_width_s": aperture.width, "bias_v": aperture.bias},
        "dac": {"zero_v": float(zero), "codes": sorted(thresholds),
                "threshold_v": [float(thresholds[code]) for code in sorted(thresholds)]},
        "short_residual": float(residual),
        "source": {"command": command, "corner": corner, "netlist": "schematic"},
    }


# all blocks at one corner

def measure(place, corner, command, out=None):
    """Every block measurement at the corner; prints figures and CPU seconds, returns the record."""
    from drupa4 import aperture as bench

    folder = place.folder
    spent = {}

    def timed(name, action, *arguments):
        start, begun = cpu_seconds(), time.monotonic()
        result = action(*arguments)
        others = sum(cpu for end, cpu in list(SESSIONS) if begun <= end) if name != "aperture" else 0.0
        spent[name] = cpu_seconds() - start - others
        print(f"cpu_{name}_s = {spent[name]:.1f}", flush=True)
        return result

    found = {}
    faults = []

    def other_parts():
        try:
            found["ac"] = timed("ac", ac_responses, place, folder / "ac")
            found["dc"] = timed("ctle_dc", ctle_dc, place, folder / "ctle_dc")
            found["residual"] = timed("residual", short_residual, place, folder / "residual")
            found["dac"] = timed("dac", dac_transfer, place, corner, folder / "dac")
        except Exception as fault:  # raised again once the aperture is done
            faults.append(fault)

    # the small decks run beside the aperture bench's single ngspice
    helper = threading.Thread(target=other_parts)
    helper.start()
    try:
        begun = time.monotonic()
        aperture = bench.run(place.header, place.netlist, place.parents, corner, folder / "aperture")
        spent["aperture"] = sum(cpu for end, cpu in list(SESSIONS) if begun <= end)
        print(f"cpu_aperture_s = {spent['aperture']:.1f}", flush=True)
    finally:
        helper.join()
    (folder / "aperture" / "result.json").write_text(json.dumps({
        "offset_s": aperture.offsets.tolist(), "hs_per_s": aperture.hs.tolist(),
        "window_s": list(map(float, aperture.window)), "flip_v": aperture.flip_levels.tolist(),
        "level_v": aperture.levels.tolist(),
        "amplitude_v": [str(value) for value in aperture.amplitudes],
        "resolution_v": [str(value) for value in aperture.resolution]}, indent=1) + "\n")
    for name, value in aperture_figures(aperture).items():
        print(f"{name} = {value:.6g}", flush=True)
    if faults:
        raise faults[0]
    freq, long_pad, short_pad, ctle = found["ac"]
    dc_pad, dc_out = found["dc"]
    residual = found["residual"]
    lsb, flips, _ = found["dac"]
    zero = float(np.mean(aperture.flip_levels))

    figures = {"lsb_mv": 1e3 * lsb, "zero_mv": 1e3 * zero, "short_residual": residual}
    figures.update({f"dac_flip_{'m' if code < 0 else ''}{abs(code)}_mv": 1e3 * value for code, value in flips.items()})
    transfer_lsb, cubic = latch.fit_transfer(list(flips), list(flips.values()))
    top = max(latch.TRANSFER_CODES)
    figures["dac_top_ratio"] = flips[top] / ((top + 0.5) * lsb)
    figures["dac_transfer_lsb_mv"] = 1e3 * transfer_lsb
    figures["dac_cubic"] = cubic
    figures["dac_top_miss_mv"] = 1e3 * (latch.threshold(top, transfer_lsb, zero, cubic) - flips[top])
    index = int(np.argmin(np.abs(freq - 1e9)))
    figures["channel_long_db_1ghz"] = 20 * np.log10(abs(long_pad[index]))
    figures["channel_short_db_1ghz"] = 20 * np.log10(abs(short_pad[index]))
    figures["ctle_dc_gain_code0_db"] = 20 * np.log10(abs(ctle[0][0]))
    figures["ctle_dc_ratio"] = ((np.interp(0.5, dc_pad, dc_out) - np.interp(-0.5, dc_pad, dc_out))
                                / (np.interp(0.5 / 3, dc_pad, dc_out) - np.interp(-0.5 / 3, dc_pad, dc_out)))
    figures["cpu_s"] = sum(spent.values())
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    result = record(corner, freq, long_pad, short_pad, ctle, DC_CODE, dc_pad, dc_out, aperture, flips, zero,
                    residual, command)
    if out is not None:
        write(out, result)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m drupa4.blocks", description=__doc__)
    parser.add_argument("--corner", choices=sorted(kit.CORNERS), required=True)
    parser.add_argument("--out", type=Path, required=True, help="JSON file to write")
    parser.add_argument("--folder", type=Path, help="run folder (default build/blocks/CORNER)")
    arguments = parser.parse_args(argv)
    place = files(arguments.corner, arguments.folder or ROOT / "build" / "blocks" / arguments.corner)
    command = " ".join(["python3 -m drupa4.blocks", *(argv if argv is not None else sys.argv[1:])])
    measure(place, arguments.corner, command, arguments.out)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BlockError, RuntimeError, ValueError, FileNotFoundError) as fault:
        print(f"blocks: {fault}", file=sys.stderr)
        sys.exit(1)
