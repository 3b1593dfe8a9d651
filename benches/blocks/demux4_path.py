"""Slicer decisions through decoder and demux4 to the words the logic samples, with clkbuf."""

import argparse

import numpy as np

import clkbuf_deck as bench
import clkbuf_timing as timing
import tspc_timing
from drupa4 import compare, transmitter
from drupa4.lane import read_waveforms

PERIOD = 1e-9
FIRST_DECISION = 2
SYMBOLS = 120
FIRST_COMPARED = 16
COMPARED = 80
DECISION_DELAY = 150e-12
SOURCE_EDGE = 30e-12
CLK250 = 4e-9


def thermometer(level):
    """Decisions t_hi, t_mid, t_lo of the three data slicers for a PAM4 level."""
    return int(level >= 3), int(level >= 1), int(level >= -1)


def decision_lines(vdd, levels, launch_e, launch_o):
    """Each decision is a PWL source into an inverter, so its edge has the drive of a latch output.

    launch_e and launch_o are the source edges of even symbol 0 and odd symbol 0; the symbols
    of one phase follow one clock period apart.
    """
    lines = [bench.inverter_lines("latchout", 1, 2.5)]
    for phase, launch, phase_levels in (("e", launch_e, levels[0::2]), ("o", launch_o, levels[1::2])):
        t_hi, t_mid, t_lo = zip(*(thermometer(level) for level in phase_levels))
        for name, bits in (("t_hi", t_hi), ("t_mid", t_mid), ("t_lo", t_lo), ("err", t_mid)):
            # the inverter flips the source, so the source carries the complement
            points = [(0.0, vdd * (1 - bits[0]))]
            for k, bit in enumerate(bits):
                moment = launch + k * PERIOD
                points += [(moment, points[-1][1]), (moment + SOURCE_EDGE, vdd * (1 - bit))]
            source = " ".join(f"{time:.6g} {value:.4g}" for time, value in points)
            lines += [
                f"v{name}_{phase} {name}_{phase}_source 0 pwl({source})",
                f"x{name}_{phase} {name}_{phase}_source {name}_{phase} vdd_latch 0 latchout",
                f"cwire_{name}_{phase} {name}_{phase} 0 5f",
            ]
    return "\n".join(lines)


SHIFT = [f"{bit}{k}" for bit in ("lsb", "msb") for k in range(1, 5)] + ["err1"]


def path_deck(corner, levels, launch_e, launch_o):
    vdd = bench.vdd_of(corner)
    stop = FIRST_DECISION * PERIOD + (len(levels) // 2 + 6) * PERIOD
    measured = FIRST_DECISION * PERIOD + 8e-9
    supplies = []
    if measured + 10 * CLK250 < stop:
        supplies = [f".meas tran supply_{name} avg i(v{name}) from={measured:.6g} to={measured + 10 * CLK250:.6g}"
                    for name in ("clkbuf", "demux")]
    probes = ["v(ck)", "v(ck_e)", "v(ck_o)", "v(sa_e)", "v(sa_o)", "v(ld_e)", "v(ld_o)", "v(clk250)",
              "v(xclkbuf.count_b)", "v(xclkbuf.count1)"]
    for phase in ("e", "o"):
        probes += [f"v({name}_{phase})" for name in ("t_mid", "msb", "lsb", "err")]
        probes += [f"v(xdemux_{phase}.{node})" for node in SHIFT + ["shiftclock", "loadclock"]]
        probes += [f"v(data_{phase}{i})" for i in range(8)] + [f"v(err_out_{phase})"]
    return "\n".join([
        f"decision path {corner}",
        bench.header(corner),
        bench.include("tspc", "decoder", "demux4", "clkbuf"),
        f"vclkbuf vdd 0 {vdd}",
        f"vdemux vdd_demux 0 {vdd}",
        f"vlatch vdd_latch 0 {vdd}",
        timing.clock_sources(vdd),
        "xclkbuf ck ckb ck_e ck_o sa_e sa_o rst_e rst_o ld_e ld_o clk250 vdd 0 clkbuf",
        timing.estimated_loads("e"),
        timing.estimated_loads("o"),
        timing.demux_load("e", "vdd_demux"),
        timing.demux_load("o", "vdd_demux"),
        decision_lines(vdd, levels, launch_e, launch_o),
        "clogic_clk250 clk250 0 10f",
        f".tran 2p {stop:.6g} 0 5p",
        *supplies,
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "wrdata path.txt " + " ".join(probes),
        ".endc",
        ".end",
        "",
    ])


def flop_margins(time, clock, data, vdd, setup, hold, start, clock_rises=True):
    """Worst setup and hold slack of one flop over its clock edges after start.

    Setup slack is the time from the last data edge to the clock edge, less the setup time.
    Hold slack is the time from the clock edge to the next data edge, less the hold time. A
    data line that never moves around an edge sets no bound there.
    """
    clock_edges = bench.edges(time, clock, vdd / 2, clock_rises)
    clock_edges = clock_edges[clock_edges > start]
    if clock_edges.size == 0:
        raise bench.BenchError(f"no clock edge after {start:g} s")
    data_edges = np.sort(np.concatenate([bench.edges(time, data, vdd / 2, True),
                                         bench.edges(time, data, vdd / 2, False)]))
    worst_setup = worst_hold = np.inf
    for edge in clock_edges:
        before = data_edges[data_edges <= edge]
        after = data_edges[data_edges > edge]
        if before.size and before[-1] > start:
            worst_setup = min(worst_setup, edge - before[-1] - setup)
        if after.size:
            worst_hold = min(worst_hold, after[0] - edge - hold)
    return worst_setup, worst_hold


def stage_margins(waves, vdd, setup, hold, start):
    """Worst slack of each group of flops, both phases and the divider together."""
    groups = {}

    def add(group, clock, data, **options):
        slack = flop_margins(waves["time"], waves[clock], waves[data], vdd, start=start, **options)
        previous = groups.get(group, (np.inf, np.inf))
        groups[group] = (min(previous[0], slack[0]), min(previous[1], slack[1]))

    for phase in ("e", "o"):
        ck, ld = f"v(xdemux_{phase}.shiftclock)", f"v(xdemux_{phase}.loadclock)"
        flop = {"setup": setup, "hold": hold}
        for node in ("msb", "lsb", "err"):
            add("shift_first", ck, f"v({node}_{phase})", **flop)
        for bit in ("lsb", "msb"):
            for k in range(2, 5):
                add("shift_later", ck, f"v(xdemux_{phase}.{bit}{k - 1})", **flop)
        for node in SHIFT:
            add("load", ld, f"v(xdemux_{phase}.{node})", **flop)
        for node in [f"data_{phase}{i}" for i in range(8)] + [f"err_out_{phase}"]:
            add("sample", "v(clk250)", f"v({node})", setup=0.0, hold=0.0, clock_rises=False)
    flop = {"setup": setup, "hold": hold}
    add("divider", "v(ck_e)", "v(xclkbuf.count_b)", **flop)
    add("divider", "v(ck_e)", "v(xclkbuf.count1)", **flop)
    add("load_clock", "v(ck_o)", "v(xclkbuf.count1)", **flop)
    add("load_clock", "v(ck_e)", "v(ld_e)", **flop)
    return groups


def decision_launch(waves, vdd, phase, start):
    """Latest time from a rising sa edge to the decision edge that follows it."""
    time = waves["time"]
    fires = bench.edges(time, waves[f"v(sa_{phase})"], vdd / 2, True)
    moves = np.sort(np.concatenate([bench.edges(time, waves[f"v(t_mid_{phase})"], vdd / 2, True),
                                    bench.edges(time, waves[f"v(t_mid_{phase})"], vdd / 2, False)]))
    moves = moves[moves > start]
    if moves.size == 0:
        raise bench.BenchError(f"the {phase} decisions never move")
    return max(move - bench.latest_before(fires, move) for move in moves)


def words(waves):
    """The demux outputs under the names the lane's comparison reads."""
    named = {"time": waves["time"], "clk250": waves["v(clk250)"]}
    for phase in ("e", "o"):
        for i in range(8):
            named[f"data_{phase}{i}"] = waves[f"v(data_{phase}{i})"]
        named[f"err_{phase}"] = waves[f"v(err_out_{phase})"]
    return named


def run_corner(corner, folder):
    """Place each decision 150 ps after its sa edge, then run the whole path."""
    vdd = bench.vdd_of(corner)
    base = FIRST_DECISION * PERIOD

    # the probe toggles t_mid_e every period to time the latch inverter, and finds the sa edges
    launch = base + 0.6e-9
    probe = np.array([3, 3, -3, -3] * 2)
    bench.run(path_deck(corner, probe, launch, launch + PERIOD / 2), folder, "probe")
    waves = read_waveforms(folder / "path.txt")
    time = waves["time"]
    moves = np.sort(np.concatenate([bench.edges(time, waves["v(t_mid_e)"], vdd / 2, True),
                                    bench.edges(time, waves["v(t_mid_e)"], vdd / 2, False)]))
    inverter_delay = moves[moves > launch + PERIOD][0] - (launch + PERIOD + SOURCE_EDGE / 2)
    fire_e = bench.edges(time, waves["v(sa_e)"], vdd / 2, True)
    fire_e = fire_e[fire_e > base][0]
    fire_o = bench.edges(time, waves["v(sa_o)"], vdd / 2, True)
    fire_o = fire_o[fire_o > fire_e][0]

    levels = transmitter.symbols(SYMBOLS)
    shift = DECISION_DELAY - inverter_delay - SOURCE_EDGE / 2
    text = bench.run(path_deck(corner, levels, fire_e + shift, fire_o + shift), folder, "path")
    supplies = bench.figures(text, ["supply_clkbuf", "supply_demux"])
    return levels, read_waveforms(folder / "path.txt"), base, supplies


def tspc_limits(corner, folder):
    """The larger setup and hold time of a tspc over both data edges, from its own bench."""
    setups, holds = [], []
    for data_rises in (True, False):
        _, setup_offset = tspc_timing.boundary(corner, data_rises, False, folder)
        _, hold_offset = tspc_timing.boundary(corner, data_rises, True, folder)
        setups.append(-setup_offset)
        holds.append(hold_offset)
    return max(setups), max(holds)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=bench.CHOICES + ("all",), default="all")
    args = parser.parse_args()
    corners = bench.CORNERS if args.corner == "all" else (args.corner,)
    root = bench.scratch("clock") / "demux4_path"
    for corner in corners:
        folder = root / corner
        vdd = bench.vdd_of(corner)
        levels, waves, base, supplies = run_corner(corner, folder)
        start = base + 4 * PERIOD
        for name, value in supplies.items():
            print(f"{corner}_{name}_mw = {-value * vdd * 1e3:.3f}")
        for phase in ("e", "o"):
            print(f"{corner}_decision_after_sa_{phase}_ps = {decision_launch(waves, vdd, phase, start) * 1e12:.1f}")

        result = compare.compare(words(waves), vdd, levels, first=FIRST_COMPARED, count=COMPARED)
        print(f"{corner}_symbol_errors = {result.symbol_errors}")
        print(f"{corner}_symbols = {result.symbols}")
        print(f"{corner}_err_mismatches = {result.err_mismatches}")
        print(f"{corner}_word_offset = {result.offset}")

        setup, hold = tspc_limits(corner, folder / "tspc")
        print(f"{corner}_tspc_setup_ps = {setup * 1e12:.1f}")
        print(f"{corner}_tspc_hold_ps = {hold * 1e12:.1f}")
        for group, (setup_slack, hold_slack) in stage_margins(waves, vdd, setup, hold, start).items():
            print(f"{corner}_{group}_setup_slack_ps = {setup_slack * 1e12:.1f}")
            print(f"{corner}_{group}_hold_slack_ps = {hold_slack * 1e12:.1f}")


if __name__ == "__main__":
    main()
