#!/usr/bin/env python3
"""Centre of every slicer channel's integrating window against the bench clock pins, in rx_afe."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from drupa4 import blocks, kit, lane, logic, tdac, transmitter, window_eye  # noqa: E402

PERIOD = 1e-9
CLOCK_START = 0.5e-9
# two cycles of each phase go by before the first measured pin edge, so the counter and the
# reset timing have left their start-up states
SETTLE = CLOCK_START + 2 * PERIOD
CYCLES = 4
STOP = SETTLE + (CYCLES + 1) * PERIOD
CTLE_CODE = 8
SWING = 0.4
PATTERN = 3e-9
PATTERN_EDGE = 60e-12
SLICERS = ("hi", "mid", "lo", "err")
PHASES = (("e", "ck"), ("o", "ckb"))
MAX_STEP = 20e-12


class ClockError(RuntimeError):
    pass


def crossings(time, wave, level, rising):
    """Every time the waveform passes level in one direction, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.size != wave.size or time.size < 2:
        raise ClockError("a waveform needs matching time and value vectors of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise ClockError("a waveform holds a value that is not finite")
    above = wave >= level
    index = np.flatnonzero(~above[:-1] & above[1:]) if rising else np.flatnonzero(above[:-1] & ~above[1:])
    t0, t1 = time[index], time[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def windows(time, pin, clock, vdd, start, active_low=True, period=PERIOD):
    """Lag of each window's centre behind the centre of the pin's high half, and the window's width.

    A window opens where the clock enters its active level after a rising pin edge and closes
    where it leaves it; active_low is the integrator's own steering clock, which is low while
    the summing nodes are steered to the integrating nodes. Every pin edge after start that has a
    full period on record must be followed by one window within half a period of each of its edges.
    """
    time = np.asarray(time, dtype=float)
    level = vdd / 2
    pin_rises = crossings(time, pin, level, True)
    pin_falls = crossings(time, pin, level, False)
    opens = crossings(time, clock, level, not active_low)
    closes = crossings(time, clock, level, active_low)
    lags, widths = [], []
    for rise in pin_rises[(pin_rises > start) & (pin_rises < time[-1] - period)]:
        fall = pin_falls[pin_falls > rise][:1]
        if not fall.size or fall[0] > rise + period:
            raise ClockError(f"the pin does not fall within a period of its rise at {1e9 * rise:.3f} ns")
        opening = opens[opens > rise][:1]
        if not opening.size or opening[0] > rise + period / 2:
            raise ClockError(f"no window opens within half a period of the pin edge at {1e9 * rise:.3f} ns")
        closing = closes[closes > opening[0]][:1]
        if not closing.size or closing[0] < fall[0] or closing[0] > fall[0] + period / 2:
            raise ClockError(f"the window opened at {1e9 * opening[0]:.3f} ns does not close within half a "
                             f"period after the pin falls at {1e9 * fall[0]:.3f} ns")
        lags.append((opening[0] + closing[0]) / 2 - (rise + fall[0]) / 2)
        widths.append(closing[0] - opening[0])
    if len(lags) < 2:
        raise ClockError(f"{len(lags)} window(s) after {1e9 * start:.3f} ns, two or more are needed")
    return np.array(lags), np.array(widths)


def local_clock(phase, slicer):
    channel = "err" if slicer == "roam" else slicer
    return f"v(xafe.xquad_{phase}.xinteg_{channel}.ckb)"


def strongarm_clock(phase):
    return f"v(xafe.sa_{phase})"


def probes():
    names = ["v(supply)", "v(ck)", "v(ckb)", "v(xafe.ck_e)", "v(xafe.ck_o)"]
    names += [strongarm_clock(phase) for phase, _ in PHASES]
    return names + [local_clock(phase, slicer) for phase, _ in PHASES for slicer in SLICERS]


def steering_margins(time, strongarm, clocks, vdd, start, period=PERIOD):
    """Each rise of the StrongARM clock after start less the latest rise of the local clocks near it.

    A local clock must rise exactly once within half a period of every StrongARM edge that has
    half a period on record after it. A local clock rising after the StrongARM gives a negative
    margin. Returns the margins and, for each edge, the name of the latest local clock.
    """
    if not clocks:
        raise ClockError("no local clock to compare")
    time = np.asarray(time, dtype=float)
    level = vdd / 2
    rises = crossings(time, strongarm, level, True)
    rises = rises[(rises > start) & (rises < time[-1] - period / 2)]
    if len(rises) < 2:
        raise ClockError(f"{len(rises)} StrongARM clock edge(s) after {1e9 * start:.3f} ns, two or more are needed")
    closings = {name: crossings(time, wave, level, True) for name, wave in clocks.items()}
    margins, names = [], []
    for rise in rises:
        near = {}
        for name, edges in closings.items():
            found = edges[(edges > rise - period / 2) & (edges <= rise + period / 2)]
            if found.size != 1:
                raise ClockError(f"{name} rises {found.size} times within half a period of the StrongARM clock "
                                 f"edge at {1e9 * rise:.3f} ns")
            near[name] = found[0]
        name = max(near, key=near.get)
        margins.append(rise - near[name])
        names.append(name)
    return np.array(margins), names


def check_waves(waves):
    missing = [name for name in probes() if name not in waves]
    if "time" not in waves or missing:
        raise ClockError(f"the waveforms lack {', '.join((['time'] if 'time' not in waves else []) + missing)}")
    vdd = float(np.mean(waves["v(supply)"]))
    if not vdd > 0:
        raise ClockError(f"supply of {vdd:g} V")
    return vdd


def steering(waves, start=SETTLE):
    """Smallest StrongARM clock rise less the latest local steering clock rise of its phase, by phase."""
    vdd = check_waves(waves)
    found = {}
    for phase, _ in PHASES:
        clocks = {f"{slicer}_{phase}": waves[local_clock(phase, slicer)] for slicer in SLICERS}
        margins, names = steering_margins(waves["time"], waves[strongarm_clock(phase)], clocks, vdd, start)
        worst = int(np.argmin(margins))
        found[phase] = (float(margins[worst]), names[worst])
    return found


def steering_figures(found):
    missing = [phase for phase, _ in PHASES if phase not in found]
    if missing:
        raise ClockError(f"no steering margin for phase {', '.join(missing)}")
    values = {f"steer_margin_{phase}_ps": 1e12 * found[phase][0] for phase, _ in PHASES}
    values["steer_margin_ps"] = min(values.values())
    return values


def measure(waves, start=SETTLE):
    """Mean lag and width of each channel's window and each phase's clkbuf output, by name."""
    vdd = check_waves(waves)
    found = {}
    for phase, pin in PHASES:
        lags, widths = windows(waves["time"], waves[f"v({pin})"], waves[f"v(xafe.ck_{phase})"], vdd, start,
                               active_low=False)
        found[f"ck_{phase}"] = (float(np.mean(lags)), float(np.mean(widths)))
        for slicer in SLICERS:
            lags, widths = windows(waves["time"], waves[f"v({pin})"], waves[local_clock(phase, slicer)], vdd, start)
            found[f"{slicer}_{phase}"] = (float(np.mean(lags)), float(np.mean(widths)))
    return found


def latest(found, names):
    """Name and lag of the latest window among names."""
    if not names:
        raise ClockError("no window to compare")
    name = max(names, key=lambda each: found[each][0])
    return name, found[name][0]


def earliest(found, names):
    if not names:
        raise ClockError("no window to compare")
    name = min(names, key=lambda each: found[each][0])
    return name, found[name][0]


def figures(found):
    channels = [f"{slicer}_{phase}" for phase, _ in PHASES for slicer in SLICERS]
    missing = [name for name in channels + ["ck_e", "ck_o"] if name not in found]
    if missing:
        raise ClockError(f"no window for {', '.join(missing)}")
    late, late_lag = latest(found, channels)
    early, early_lag = earliest(found, channels)
    values = {
        "window_lag_ps": 1e12 * late_lag,
        "window_lag_min_ps": 1e12 * early_lag,
        "window_lag_spread_ps": 1e12 * (late_lag - early_lag),
        "insertion_ps": 1e12 * latest(found, ["ck_e", "ck_o"])[1],
        "window_width_min_ps": 1e12 * min(found[name][1] for name in channels),
        "window_width_max_ps": 1e12 * max(found[name][1] for name in channels),
    }
    for phase, _ in PHASES:
        values[f"window_lag_{phase}_ps"] = 1e12 * latest(found, [f"{slicer}_{phase}" for slicer in SLICERS])[1]
        values[f"insertion_{phase}_ps"] = 1e12 * found[f"ck_{phase}"][0]
    return values, late, early


def pad_lines():
    """A differential square of SWING at the source, flipping every PATTERN / 2, AC-coupled into the pads.

    The flips fall at a different place in each window, so the decisions and the StrongARMs' draw
    on the clocks change from cycle to cycle as under data.
    """
    lines = []
    for side, sign in (("p", 1), ("n", -1)):
        high, low = sign * SWING / 2, -sign * SWING / 2
        lines += [f"vtx{side} tx{side} 0 pulse({low:.4g} {high:.4g} {CLOCK_START:.6e} {PATTERN_EDGE:.3e} "
                  f"{PATTERN_EDGE:.3e} {PATTERN / 2 - PATTERN_EDGE:.6e} {PATTERN:.6e})",
                  f"rtx{side} tx{side} txo{side} {transmitter.SOURCE_OHMS:g}",
                  f"ccouple{side} txo{side} pad{side} 100n"]
    return lines


def deck(header, netlist, parents, output):
    lines = ["drupa4 clock path, bench clock pins to the integrating windows of rx_afe",
             f".include {header}", f".include {netlist}"]
    lines += [f".include {path}" for path in parents]

    # the supply node is not called vdd, as in the lane deck, because ngspice replaces a node
    # named like a .param on an instance line as long as rx_afe's
    lines += lane.pin_lines(CLOCK_START) + ["", "* pads"]
    lines += pad_lines()
    lines += ["", "* codes"]
    lines += lane.static_source("short", "short_en", 0)
    for i, bit in enumerate(lane.ctle_bits(CTLE_CODE)):
        lines += lane.static_source(f"ctle{i}", f"ctle{i}", bit)
    for phase in "eo":
        for slicer in lane.SLICERS:
            nodes = tdac.port_names(f"{slicer}_{phase}_")
            for node, level in zip(nodes, tdac.line_levels(0)):
                lines += lane.static_source(node, node, level)

    lines += lane.afe_lines()

    # the sparse solver: under KLU the lean tdac's deck stopped 0.3 ps into the transient at a
    # line source after gmin stepping, and met a singular matrix under source stepping
    lines += ["", ".options method=gear"] + lane.save_lines(probes())
    lines += [f".tran 1p {STOP:.6e} 0 {MAX_STEP:.3e}",
              ".control", "run", "rusage all", "set wr_singlescale", "set wr_vecnames",
              f"wrdata {output} " + " ".join(probes()), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def setup(corner, folder):
    """signoff's header and netlist inside a sign-off run, the kit's header and spice/ leaves outside."""
    parents = [ROOT / "spice" / f"{cell}.spice" for cell in lane.PARENTS + ["rx_afe"]]
    if "SIGNOFF_DIR" in os.environ:
        return Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]), \
            Path(os.environ["SIGNOFF_NETLIST"]), parents
    folder = (folder or ROOT / "build" / "clock_window" / corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(kit.header(corner))
    netlist = folder / "netlist.spice"
    netlist.write_text("\n".join((ROOT / "spice" / f"{cell}.spice").read_text() for cell in lane.LEAVES))
    return folder, header, netlist, parents


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"), choices=sorted(kit.CORNERS))
    parser.add_argument("--folder", type=Path, help="run folder outside signoff (default build/clock_window/CORNER)")
    arguments = parser.parse_args(argv)
    folder, header, netlist, parents = setup(arguments.corner, arguments.folder)
    for path in [header, netlist, *parents]:
        if not path.exists():
            raise ClockError(f"{path} is missing")

    path = folder / "clock_window.sp"
    path.write_text(deck(header, netlist, parents, "clocks.txt"))
    lane.run(path, folder / "clock_window.log")
    waves = lane.read_waveforms(folder / "clocks.txt")
    found = measure(waves)
    closing = steering(waves)

    values, late, early = figures(found)
    values.update(steering_figures(closing))
    for name, value in values.items():
        print(f"{name} = {value:.2f}")
    print(f"# latest window: {late}, earliest: {early}")
    print("# latest steering clock before the StrongARM clock: "
          + ", ".join(f"{name} in phase {phase}" for phase, (_, name) in closing.items()))

    # model eye through these windows
    place = blocks.Files(header, netlist, tuple(parents), folder / "model")
    for name, value in window_eye.measure(place, folder / "model", found).items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {logic.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
