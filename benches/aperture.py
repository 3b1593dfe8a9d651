"""Slicer sensitivity function hs(t) on transistors, through clkbuf from the bench clock pins."""

import argparse
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from drupa4 import blocks, kit, lane  # noqa: E402

PERIOD = 1e-9
CLOCK_DELAY = 0.2e-9
CLOCK_EDGE = 50e-12
GROUPS = ("a",)
PHASES = ("e", "o")
SLOTS = 4
CHANNELS = len(GROUPS) * len(PHASES) * SLOTS
POINTS = 16
HALVES = POINTS // CHANNELS

# cells tile the window: an impulse as wide as the spacing, so the cells add up to a DC level
SPACING = 40e-12
WIDTH = SPACING
IMPULSE_EDGE = 10e-12
FIRST_OFFSET = 20e-12
OFFSETS = FIRST_OFFSET + SPACING * np.arange(POINTS)

# every impulse rides on BIAS below zero, under the channel's DC flip point
BIAS = 5e-3
LIMIT = 1.0
WARMUP = 3
STEPS = 8
DC_RANGE = (-4.5e-3, 27.5e-3)
SPREAD = 100.0
SETTLED = 1.55e-9
CHANGE = 0.25e-9

# linear first guess: a one-UI boxcar behind the nominal clkbuf insertion
GUESS_INSERTION = 76e-12
GUESS_EDGE = 40e-12


def common_mode(vdd):
    return 0.62 * vdd


def slot(index):
    """Group, phase and channel of a deck's channel index: phases alternate, then channels."""
    return GROUPS[0], PHASES[index % 2], index // 2


def pin_edge(cycle, phase):
    """50% point of the bench source's rising edge that opens a cycle's window."""
    shift = PERIOD / 2 if phase == "o" else 0.0
    return CLOCK_DELAY + CLOCK_EDGE / 2 + shift + cycle * PERIOD


def guess_hs(offset, insertion=GUESS_INSERTION, edge=GUESS_EDGE):
    """Trapezoid of one UI, unit area, starting insertion after the pin edge."""
    start, stop = insertion, insertion + PERIOD / 2
    rise = np.clip((offset - start) / edge + 0.5, 0, 1)
    fall = np.clip((stop - offset) / edge + 0.5, 0, 1)
    return min(rise, fall) / (PERIOD / 2)


def source_lines(name, vdd, offset, phase):
    """A DC level and a pulse in series on each side, both altered between windows, through the CTLE's
    load resistance at its output common mode."""
    common = common_mode(vdd)
    start = pin_edge(0, phase) + offset - WIDTH / 2 - IMPULSE_EDGE / 2
    lines = []
    for side, sign in (("p", 1), ("n", -1)):
        lines += [f"vlev{side}_{name} in{side}_{name}_level 0 dc {common - sign * BIAS / 2:.7f}",
                  f"vimp{side}_{name} in{side}_{name}_pulse in{side}_{name}_level "
                  f"pulse(0 0 {start:.6e} {IMPULSE_EDGE:.3e} {IMPULSE_EDGE:.3e} {WIDTH - IMPULSE_EDGE:.3e} {PERIOD:.3e})",
                  f"xsource{side}_{name} in{side}_{name}_pulse in{side}_{name} 0 sky130_fd_pr__res_high_po "
                  "w=1.41 l=6.92 m=4 mult=4"]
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
            codes = " ".join(f"code_{name}{k}" for k in range(9))
            lines.append(f"x{name} inp_{name} inn_{name} ck_{tag} sa_{tag} rst_{tag} integ_bias_{group} "
                         f"iunit_{group}{unit} {codes} t_{tag}{channel} tb_{tag}{channel} vdd 0 slicer")
            lines += [f"rcode_{name}{k} code_{name}{k} code_low 1k" for k in range(9)]
            lines.append(f"cw_t_{tag}{channel} t_{tag}{channel} 0 5f")
    return lines


def deck(header, netlist, parents, vdd, offsets):
    lines = ["drupa4 slicer sensitivity, eight channels behind clkbuf", f".include {header}",
             f".include {netlist}"]
    lines += [f".include {path}" for path in parents]
    lines += ["vsupply vdd 0 {vdd}", "vcode code_low 0 0"]
    for group in GROUPS:
        lines += group_lines(group, vdd)
    lines.append("* slicer inputs")
    for index in range(CHANNELS):
        group, phase, channel = slot(index)
        lines += source_lines(f"{group}{phase}{channel}", vdd, offsets[index], phase)
    lines += [".options method=gear", ".end", ""]
    return "\n".join(lines)


def name_of(index):
    group, phase, channel = slot(index)
    return f"{group}{phase}{channel}"


def output_of(index):
    group, phase, channel = slot(index)
    return f"t_{phase}_{group}{channel}"


def events(cycles):
    """(time, kind, phase, cycle) in time order: each cycle's values are set half a UI before its pin edge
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
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(ROOT / "drupa4" / "ngspice"))
        self.log = open(Path(folder) / "session.log", "w", buffering=1)
        self.process = subprocess.Popen(["ngspice", "-p"], cwd=folder, env=environment, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)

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
        _, status, usage = os.wait4(self.process.pid, 0)
        self.process.returncode = os.waitstatus_to_exitcode(status)
        blocks.SESSIONS.append((time.monotonic(), usage.ru_utime + usage.ru_stime))
        self.log.close()
        if self.process.returncode != 0:
            raise blocks.BlockError(f"ngspice exited with {self.process.returncode}")


class Aperture:
    """Successive approximation of every channel's DC flip point and impulse amplitude in one transient.

    After the warm-up each channel alternates a DC cycle and an impulse cycle, and each decision
    halves its search for the cycle after next.
    """

    def __init__(self, header, netlist, parents, corner, folder, offsets):
        self.header, self.netlist, self.parents = header, netlist, parents
        self.vdd = kit.CORNERS[corner].vdd
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.offsets = np.asarray(offsets, float)
        if self.offsets.size != CHANNELS:
            raise blocks.BlockError(f"a deck measures {CHANNELS} offsets, not {self.offsets.size}")

    def searches(self):
        dc = {index: blocks.Successive(*DC_RANGE, STEPS) for index in range(CHANNELS)}
        impulses = {}
        for index in range(CHANNELS):
            guess = guess_hs(self.offsets[index])
            if guess > 0:
                high = min(10 * BIAS / (WIDTH * guess), LIMIT)
                low = high / SPREAD
            else:
                high, low = LIMIT, LIMIT / 1000
            impulses[index] = blocks.Successive(low, high, STEPS, geometric=True, limit=LIMIT)
        return dc, impulses

    def apply(self, session, index, cycle, dc, impulses):
        name = name_of(index)
        measuring = cycle - WARMUP
        if measuring % 2 == 0:
            level, amplitude = dc[index].candidate(), 0.0
        else:
            level, amplitude = -BIAS, impulses[index].candidate()
        _, phase, _ = slot(index)
        common = common_mode(self.vdd)
        start = pin_edge(0, phase) + self.offsets[index] - WIDTH / 2 - IMPULSE_EDGE / 2
        shape = f"{start:.6e} {IMPULSE_EDGE:.3e} {IMPULSE_EDGE:.3e} {WIDTH - IMPULSE_EDGE:.3e} {PERIOD:.3e}"
        session.command("\n".join([
            f"alter vlevp_{name} dc = {common + level / 2:.7f}",
            f"alter vlevn_{name} dc = {common - level / 2:.7f}",
            f"alter @vimpp_{name}[pulse] = [ 0 {amplitude / 2:.7f} {shape} ]",
            f"alter @vimpn_{name}[pulse] = [ 0 {-amplitude / 2:.7f} {shape} ]",
        ]))

    def measure(self):
        dc, impulses = self.searches()
        cycles = WARMUP + 2 * STEPS
        schedule = events(cycles)
        stop = schedule[-1][0] + 20e-12
        text = deck(self.header, self.netlist, self.parents, self.vdd, self.offsets)
        (self.folder / "aperture.sp").write_text(text)
        session = Session(self.folder)
        try:
            session.command("source aperture.sp")
            probes = [f"v({output_of(index)})" for index in range(CHANNELS)]
            probes += [f"v({pin}_{group})" for group in GROUPS for pin in ("ck", "ckb")] + ["v(vdd)"]
            session.command("save " + " ".join(probes))
            first = True
            for moment, kind, phase, cycle in schedule:
                session.command(f"delete all\nstop when time > {moment:.6e}")
                session.command(f"tran 1p {stop:.6e} 0 5p" if first else "resume")
                first = False
                members = [index for index in range(CHANNELS) if slot(index)[1] == phase]
                if kind == "set":
                    for index in members:
                        self.apply(session, index, cycle, dc, impulses)
                    continue
                levels = session.values([f"v({output_of(index)})" for index in members] + ["v(vdd)"])
                for index, value in zip(members, levels[:-1]):
                    decision = blocks.logic_level(value, levels[-1])
                    if (cycle - WARMUP) % 2 == 0:
                        dc[index].update(decision)
                    else:
                        impulses[index].update(decision)
            session.command("delete all")
            session.command("resume")
            session.command("set wr_singlescale\nset wr_vecnames\nwrdata pins.dat " + " ".join(probes))
        finally:
            session.close()
        waves = lane.read_waveforms(self.folder / "pins.dat")
        crossings = {}
        for group in GROUPS:
            for pin, phase in (("ck", "e"), ("ckb", "o")):
                crossings[(group, phase)] = blocks.rising_crossings(waves["time"], waves[f"v({pin}_{group})"],
                                                                    self.vdd / 2)
        lead = []
        for index in range(CHANNELS):
            group, phase, _ = slot(index)
            pins = crossings[(group, phase)]
            lead.append(np.median([pins[np.argmin(np.abs(pins - pin_edge(cycle, phase)))] - pin_edge(cycle, phase)
                                   for cycle in range(WARMUP, cycles)]))
        return dc, impulses, np.array(lead)


def run(header, netlist, parents, corner, folder):
    """hs(t) at the sixteen offsets, referred to the rising 50% point at the CK and CKB pins.

    The offsets are split over two decks of one clkbuf and its lane load each, run one after the
    other because each ngspice holds about 4 GB while it reads the deck.
    """
    folder = Path(folder)
    dc, impulses, lead = {}, {}, np.zeros(POINTS)
    for half in range(HALVES):
        bench = Aperture(header, netlist, parents, corner, folder / f"deck{half}", OFFSETS[half::HALVES])
        half_dc, half_impulses, half_lead = bench.measure()
        for index in range(CHANNELS):
            point = half + HALVES * index
            dc[point], impulses[point], lead[point] = half_dc[index], half_impulses[index], half_lead[index]
    return blocks.aperture_result(OFFSETS - lead, WIDTH, BIAS, dc, impulses)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(kit.CORNERS), default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", type=Path, help="run folder outside signoff (default build/blocks/aperture_CORNER)")
    arguments = parser.parse_args(argv)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    place = blocks.files(arguments.corner, arguments.folder or ROOT / "build" / "blocks" / f"aperture_{arguments.corner}")
    result = run(place.header, place.netlist, place.parents, arguments.corner, place.folder)
    for name, value in blocks.aperture_figures(result).items():
        print(f"{name} = {value:.6g}")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
