"""Clock-to-q, setup, hold and dynamic hold of one tspc at the sign-off corners."""

import argparse

import clkbuf_deck as bench
from drupa4.lane import read_waveforms
from sizing.tables import TableError, crossing

PERIOD = 1e-9
TEST_EDGE = 2.5e-9
SLOW_PHASE = 4e-9
DEGRADATION = 1.1
RESOLUTION = 1e-12


def drivers(corner):
    return "\n".join([
        bench.header(corner),
        bench.include("tspc"),
        bench.inverter_lines("clockdriver", 2, 5),
        bench.inverter_lines("datadriver", 1, 2.5),
        "vsupply vdd 0 {vdd}",
    ])


def edge_deck(corner, data_rises, change, hold):
    """A flop that holds the opposite value, then sees data move to the tested value.

    change is the data edge at the source relative to the tested clock edge. For setup the
    new value arrives at that moment. For hold the new value is set up half a period ahead
    and the data goes back to the old value at that moment.
    """
    vdd = bench.vdd_of(corner)
    old, new = (0.0, vdd) if data_rises else (vdd, 0.0)
    if not hold:
        points = [(0, old), (TEST_EDGE + change, old), (TEST_EDGE + change + 50e-12, new)]
    else:
        settle = TEST_EDGE - PERIOD / 2
        points = [(0, old), (settle, old), (settle + 50e-12, new),
                  (TEST_EDGE + change, new), (TEST_EDGE + change + 50e-12, old)]

    # the data source is inverted twice, so it carries the flop's own value
    source = " ".join(f"{time:.6g} {value:.4g}" for time, value in points)

    # the step is capped at 5 ps because a long trapezoidal step into a pulse corner stops ngspice
    # with "timestep too small" at ff
    return "\n".join([
        f"tspc edge {corner}",
        drivers(corner),
        f"vclock clocksource 0 pulse(0 {vdd} {PERIOD / 2 - 25e-12:.6g} 50p 50p {PERIOD / 2 - 50e-12:.6g} {PERIOD:.6g})",
        "xclock1 clocksource clockbar vdd 0 clockdriver",
        "xclock2 clockbar clk vdd 0 clockdriver",
        f"vdata datasource 0 pwl({source})",
        "xdata1 datasource databar vdd 0 datadriver",
        "xdata2 databar d vdd 0 datadriver",
        "xflop d clk q vdd 0 tspc",
        "xnext q clk next vdd 0 tspc",
        "cnext next 0 2f",
        f".tran 1p {TEST_EDGE + 1.3 * PERIOD:.6g} 0 5p",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "wrdata edge.txt v(clk) v(d) v(q)",
        ".endc",
        ".end",
        "",
    ])


def edge_result(corner, data_rises, change, hold, folder):
    """Clock-to-q at the tested edge, the data-to-clock offset at the pins, and whether q stays."""
    bench.run(edge_deck(corner, data_rises, change, hold), folder, "edge")
    waves = read_waveforms(folder / "edge.txt")
    vdd = bench.vdd_of(corner)
    time, clock, data, output = waves["time"], waves["v(clk)"], waves["v(d)"], waves["v(q)"]
    clock_edge = crossing(time, clock, vdd / 2, True, TEST_EDGE - 0.2e-9)
    next_edge = crossing(time, clock, vdd / 2, True, clock_edge + 0.2e-9)
    data_edge = crossing(time, data, vdd / 2, data_rises, TEST_EDGE - PERIOD / 2 - 0.2e-9)
    if hold:
        data_edge = crossing(time, data, vdd / 2, not data_rises, clock_edge - 0.4e-9)
    try:
        arrival = crossing(time, output, vdd / 2, data_rises, clock_edge - 0.1e-9)
    except TableError:
        return None, data_edge - clock_edge, False
    try:
        returned = crossing(time, output, vdd / 2, not data_rises, arrival) < next_edge
    except TableError:
        returned = False
    return arrival - clock_edge, data_edge - clock_edge, not returned


def boundary(corner, data_rises, hold, folder):
    """Data-to-clock offset at the pins where clock-to-q has grown by a tenth."""
    reference, _, steady = edge_result(corner, data_rises, -0.4e-9, False, folder)
    if reference is None or not steady:
        raise bench.BenchError(f"{corner}: the flop does not capture data set up 400 ps ahead")
    limit = DEGRADATION * reference

    def passes(change):
        delay, _, stays = edge_result(corner, data_rises, change, hold, folder)
        return delay is not None and stays and delay <= limit

    if hold:
        change = bench.bisect(passes, -0.3e-9, 0.45e-9, RESOLUTION)
    else:
        change = bench.bisect(passes, 0.3e-9, -0.4e-9, RESOLUTION)
    _, offset, _ = edge_result(corner, data_rises, change, hold, folder)
    return reference, offset


def dynamic_deck(corner):
    """A slow clock with 4 ns phases, data moving in the middle of each high phase."""
    vdd = bench.vdd_of(corner)
    pattern = [1, 0, 1, 1, 0, 0, 1, 0]
    points = [(0, vdd * pattern[0])]
    for k, value in enumerate(pattern[1:], start=1):
        moment = (2 * k - 1) * SLOW_PHASE + SLOW_PHASE / 2
        points += [(moment, points[-1][1]), (moment + 50e-12, vdd * value)]
    source = " ".join(f"{time:.6g} {value:.4g}" for time, value in points)
    return "\n".join([
        f"tspc dynamic hold {corner}",
        drivers(corner),
        f"vclock clocksource 0 pulse(0 {vdd} {SLOW_PHASE - 25e-12:.6g} 50p 50p "
        f"{SLOW_PHASE - 50e-12:.6g} {2 * SLOW_PHASE:.6g})",
        "xclock1 clocksource clockbar vdd 0 clockdriver",
        "xclock2 clockbar clk vdd 0 clockdriver",
        f"vdata datasource 0 pwl({source})",
        "xdata1 datasource databar vdd 0 datadriver",
        "xdata2 databar d vdd 0 datadriver",
        "xflop d clk q vdd 0 tspc",
        "cload q 0 10f",
        f".tran 5p {2 * SLOW_PHASE * len(pattern):.6g} 0 20p",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "wrdata dynamic.txt v(clk) v(d) v(q) v(xflop.stage1) v(xflop.stage2) v(xflop.qb)",
        ".endc",
        ".end",
        "",
    ]), pattern


def drift(wave):
    """How far a floating node has moved from where it started, in volts."""
    return float(abs(wave - wave[0]).max())


def dynamic_hold(corner, folder):
    """Errors of q at the end of each 4 ns phase, and the worst drift of each floating node."""
    deck, pattern = dynamic_deck(corner)
    bench.run(deck, folder, "dynamic")
    waves = read_waveforms(folder / "dynamic.txt")
    vdd = bench.vdd_of(corner)
    time = waves["time"]
    errors = 0
    drifts = {"stage1": 0.0, "stage2": 0.0, "qb": 0.0}
    for k in range(1, len(pattern)):
        edge = (2 * k - 1) * SLOW_PHASE
        captured = pattern[k - 1]
        high = (time > edge + 0.3e-9) & (time < edge + SLOW_PHASE - 0.1e-9)
        low = (time > edge + SLOW_PHASE + 0.3e-9) & (time < edge + 2 * SLOW_PHASE - 0.1e-9)
        for phase in (high, low):
            level = waves["v(q)"][phase][-1]
            errors += int((level > vdd / 2) != bool(captured))

        # after a captured one, stage2 floats high, and stage1 floats low once d falls
        if captured:
            drifts["stage2"] = max(drifts["stage2"], drift(waves["v(xflop.stage2)"][high]))
            changed = high & (time > edge + SLOW_PHASE / 2 + 0.3e-9)
            if not pattern[k]:
                drifts["stage1"] = max(drifts["stage1"], drift(waves["v(xflop.stage1)"][changed]))

        drifts["qb"] = max(drifts["qb"], drift(waves["v(xflop.qb)"][low]))
    return errors, drifts


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=bench.CHOICES + ("all",), default="all")
    args = parser.parse_args()
    corners = bench.CORNERS if args.corner == "all" else (args.corner,)
    root = bench.scratch("clock") / "tspc_timing"
    for corner in corners:
        folder = root / corner
        for data_rises, label in ((True, "rise"), (False, "fall")):
            reference, setup_offset = boundary(corner, data_rises, False, folder)
            _, hold_offset = boundary(corner, data_rises, True, folder)
            print(f"{corner}_tcq_{label}_ps = {reference * 1e12:.1f}")
            print(f"{corner}_setup_{label}_ps = {-setup_offset * 1e12:.1f}")
            print(f"{corner}_hold_{label}_ps = {hold_offset * 1e12:.1f}")
        errors, drifts = dynamic_hold(corner, folder)
        print(f"{corner}_dynamic_errors = {errors}")
        for node, value in drifts.items():
            print(f"{corner}_{node}_drift_mv = {value * 1e3:.1f}")


if __name__ == "__main__":
    main()
