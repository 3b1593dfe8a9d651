"""Start-up of the divider and load clocks from a supply ramp and from forced counter states."""

import argparse

import clkbuf_deck as bench
import clkbuf_timing as timing
from drupa4.lane import read_waveforms

RAMP = 20e-9
RUN = 60e-9
CLK250_PERIOD = 4e-9
TOLERANCE = 20e-12

# qb of each counter flop, so a high value stores a low q
STATES = {"state00": (1, 1), "state01": (1, 0), "state10": (0, 1), "state11": (0, 0)}


def startup_deck(corner, state):
    vdd = bench.vdd_of(corner)
    if state == "ramp":
        supply = f"vclkbuf vdd 0 pwl(0 0 {RAMP:.6g} {vdd})"
        initial, analysis = [], f".tran 2p {RUN:.6g} 0 10p"
    else:
        first, second = STATES[state]
        supply = f"vclkbuf vdd 0 {vdd}"
        initial = [f".ic v(xclkbuf.xcount1.qb)={first * vdd} v(xclkbuf.xcount2.qb)={second * vdd}"]
        analysis = f".tran 2p {RUN:.6g} 0 10p"
    return "\n".join([
        f"clkbuf start-up {corner} {state}",
        bench.header(corner),
        bench.include("tspc", "decoder", "demux4", "clkbuf"),
        supply,
        timing.clock_sources(vdd),
        "xclkbuf ck ckb ck_e ck_o sa_e sa_o rst_e rst_o ld_e ld_o clk250 vdd 0 clkbuf",
        timing.estimated_loads("e"),
        timing.estimated_loads("o"),
        timing.demux_load("e", "vdd"),
        timing.demux_load("o", "vdd"),
        timing.decision_sources(vdd),
        "clogic_clk250 clk250 0 10f",
        *initial,
        analysis,
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "wrdata startup.txt v(ck) v(ld_e) v(ld_o) v(clk250)",
        ".endc",
        ".end",
        "",
    ])


def settled(waves, vdd):
    """Time from which clk250 keeps a 4 ns period with 2 ns high, and the load clocks keep their places."""
    time = waves["time"]
    rises = bench.edges(time, waves["v(clk250)"], vdd / 2, True)
    falls = bench.edges(time, waves["v(clk250)"], vdd / 2, False)
    if rises.size < 4:
        raise bench.BenchError(f"clk250 rose only {rises.size} times in {RUN * 1e9:g} ns")
    good = None
    for rise in reversed(rises[:-1]):
        later = rises[rises > rise][0]
        fall = falls[falls > rise]
        if fall.size == 0:
            break
        regular = (abs(later - rise - CLK250_PERIOD) < TOLERANCE
                   and abs(fall[0] - rise - CLK250_PERIOD / 2) < 4 * TOLERANCE)
        if not regular:
            break
        good = rise
    if good is None or good > RUN - 3 * CLK250_PERIOD:
        raise bench.BenchError("clk250 is not a steady divide by four at the end of the run")
    relations = timing.load_clock_relations(waves, vdd, good)
    return good, relations


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=bench.CHOICES + ("all",), default="all")
    args = parser.parse_args()
    corners = bench.CORNERS if args.corner == "all" else (args.corner,)
    root = bench.scratch("clock") / "clkbuf_startup"
    for corner in corners:
        vdd = bench.vdd_of(corner)
        for state in ("ramp",) + tuple(STATES):
            folder = root / corner / state
            bench.run(startup_deck(corner, state), folder, "startup")
            waves = read_waveforms(folder / "startup.txt")
            start, relations = settled(waves, vdd)
            if state == "ramp":
                start -= RAMP
            print(f"{corner}_{state}_steady_ns = {start * 1e9:.2f}")
            print(f"{corner}_{state}_sample_after_ld_e_ps = {relations['sample_after_ld_e'] * 1e12:.1f}")
            print(f"{corner}_{state}_sample_after_ld_o_ps = {relations['sample_after_ld_o'] * 1e12:.1f}")


if __name__ == "__main__":
    main()
