"""Deck writing, ngspice runs and figure reading shared by the clock and demultiplexer benches."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from drupa4 import kit  # noqa: E402
from drupa4.slicer_deck import BenchError, figures, run  # noqa: E402,F401

CORNERS = ("tt", "ss", "ff")
CHOICES = CORNERS + tuple(kit.CROSSED)


def vdd_of(corner):
    return kit.corner_named(corner).vdd


def header(corner):
    return kit.header(corner)


def include(*cells):
    return "\n".join(f".include {ROOT / 'spice' / cell}.spice" for cell in cells)


def bisect(passes, failing, passing, resolution):
    """Boundary between a failing and a passing value of one parameter, to within resolution.

    passes(value) must be False at failing and True at passing; both ends are checked first.
    """
    if passes(failing):
        raise BenchError(f"the search starts from a failing value {failing:g} that passes")
    if not passes(passing):
        raise BenchError(f"the search starts from a passing value {passing:g} that fails")
    while abs(passing - failing) > resolution:
        middle = 0.5 * (failing + passing)
        if passes(middle):
            passing = middle
        else:
            failing = middle
    return passing


def edges(time, wave, level, rising):
    """Every time the waveform passes level in one direction, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.size != wave.size or time.size < 2:
        raise BenchError("a waveform needs matching time and value vectors of two points or more")
    above = wave >= level
    index = np.flatnonzero(~above[:-1] & above[1:]) if rising else np.flatnonzero(above[:-1] & ~above[1:])
    t0, t1 = time[index], time[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def latest_before(moments, moment):
    """The last of the sorted moments at or before moment."""
    earlier = np.asarray(moments)[np.asarray(moments) <= moment]
    if earlier.size == 0:
        raise BenchError(f"no edge before {moment:g} s")
    return float(earlier[-1])


def inverter_lines(name, wn, wp):
    """A static inverter written out as a local subcircuit for bench drivers and loads."""
    return "\n".join([
        f".subckt {name} a y vdd vss",
        f"xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn * 0.29:.4g} as={wn * 0.29:.4g} "
        f"pd={2 * wn + 0.58:.4g} ps={2 * wn + 0.58:.4g}",
        f"xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp * 0.29:.4g} as={wp * 0.29:.4g} "
        f"pd={2 * wp + 0.58:.4g} ps={2 * wp + 0.58:.4g}",
        f".ends {name}",
    ])


def scratch(role):
    folder = Path(os.environ.get("DRUPA4_SCRATCH", f"/tmp/drupa4-{role}"))
    folder.mkdir(parents=True, exist_ok=True)
    return folder
