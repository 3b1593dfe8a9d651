"""clkbuf driving both quads of slicer channels, their decoders and demux4s."""

import argparse

import numpy as np

import clkbuf_deck as bench
import clkbuf_timing as timing
import demux4_path as path
from drupa4 import slicer_deck, tdac
from drupa4.lane import read_waveforms

PERIOD = 1e-9
SETTLE = 8e-9
CYCLES = 16
SWING = 0.2
SOURCE_OHMS = 500
INSERTION = 80e-12


def input_lines(vdd, stop):
    """A differential square of 200 mV from 500 ohm at 0.62 VDD, flipping every second period.

    The flips sit where the odd window starts, so every even window and every odd window
    integrates one level.
    """
    common = 0.62 * vdd
    lines = []
    for side, sign in (("inp", 1), ("inn", -1)):
        points = [(0.0, common + sign * SWING / 2)]
        moment, level = PERIOD + INSERTION, sign * SWING / 2
        while moment < stop:
            level = -level
            points += [(moment, points[-1][1]), (moment + 50e-12, common + level)]
            moment += 2 * PERIOD
        source = " ".join(f"{time:.6g} {value:.4g}" for time, value in points)
        lines += [f"v{side} {side}_source 0 pwl({source})", f"r{side} {side}_source {side} {SOURCE_OHMS}"]
    return "\n".join(lines)


def quad_lines(phase, units):
    """One phase's quad and its four tdacs, every channel at code 0 through 1 kohm."""
    channels = ("hi", "mid", "lo", "err")
    currents = " ".join(f"idacp_{phase}_{channel} idacn_{phase}_{channel}" for channel in channels)
    lines = [
        f"xquad_{phase} inp inn ck_{phase} sa_{phase} rst_{phase} integ_bias {currents}"
        f" t_hi_{phase} t_mid_{phase} t_lo_{phase} err_{phase} vdd_quad 0 quad",
    ]
    for channel, unit in zip(channels, units):
        names = tdac.port_names(f"code_{phase}_{channel}_")
        lines.append(f"xtdac_{phase}_{channel} {' '.join(names)} idacp_{phase}_{channel} idacn_{phase}_{channel} "
                     f"iunit{unit} ck_{phase} vdd_quad 0 tdac")
        for name, level in zip(names, tdac.line_levels(0)):
            lines.append(f"r{name} {name} {'code_high' if level else 'code_low'} 1k")
    return "\n".join(lines)


def loaded_deck(corner, folder):
    vdd = bench.vdd_of(corner)
    start = SETTLE
    stop = SETTLE + CYCLES * PERIOD
    probes = ["v(ck)", "v(ck_e)", "v(ck_o)", "v(sa_e)", "v(sa_o)", "v(rst_e)", "v(rst_o)", "v(ld_e)",
              "v(ld_o)", "v(clk250)", "v(xclkbuf.count_b)", "v(xclkbuf.count1)"]
    for phase in ("e", "o"):
        probes += [f"v({name}_{phase})" for name in ("t_mid", "msb", "lsb", "err")]
        probes += [f"v(xdemux_{phase}.{node})" for node in path.SHIFT + ["shiftclock", "loadclock"]]
        probes += [f"v(data_{phase}{i})" for i in range(8)] + [f"v(err_out_{phase})"]
    return "\n".join([
        f"clkbuf with slicer loads {corner}",
        bench.header(corner),
        bench.include("tspc", "decoder", "demux4", "clkbuf", "integ", "tdac", "dacbias", "strongarm", "srlatch",
                      "slicer", "quad"),
        f"vclkbuf vdd 0 {vdd}",
        f"vdemux vdd_demux 0 {vdd}",
        f"vquad vdd_quad 0 {vdd}",
        f"vbench vdd_bench 0 {vdd}",
        f"vdacbias vdd_dacbias 0 {vdd}",
        "vcode code_low 0 0",
        f"vcodehigh code_high 0 {vdd}",
        timing.clock_sources(vdd),
        "xclkbuf ck ckb ck_e ck_o sa_e sa_o rst_e rst_o ld_e ld_o clk250 vdd 0 clkbuf",
        slicer_deck.bias_lines(corner, folder),
        slicer_deck.unit_lines(range(8)),
        input_lines(vdd, stop),
        quad_lines("e", range(4)),
        quad_lines("o", range(4, 8)),
        timing.demux_load("e", "vdd_demux"),
        timing.demux_load("o", "vdd_demux"),
        "clogic_clk250 clk250 0 10f",
        f".tran 2p {stop + 0.1e-9:.6g} 0 5p",
        *timing.measure_lines(vdd, start, stop),
        f".meas tran supply_quad avg i(vquad) from={start:.6g} to={stop:.6g}",
        f".meas tran supply_demux avg i(vdemux) from={start:.6g} to={stop:.6g}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "wrdata loaded.txt " + " ".join(probes),
        ".endc",
        ".end",
        "",
    ])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=bench.CORNERS + ("all",), default="all")
    args = parser.parse_args()
    corners = bench.CORNERS if args.corner == "all" else (args.corner,)
    root = bench.scratch("clock") / "clkbuf_loaded"
    for corner in corners:
        folder = root / corner
        folder.mkdir(parents=True, exist_ok=True)
        vdd = bench.vdd_of(corner)
        text = bench.run(loaded_deck(corner, folder), folder, "loaded")
        values = bench.figures(text, timing.FIGURES + ["supply_quad", "supply_demux"])
        waves = read_waveforms(folder / "loaded.txt")
        for name, value in values.items():
            if name.startswith("supply"):
                print(f"{corner}_{name}_mw = {-value * vdd * 1e3:.3f}")
            else:
                print(f"{corner}_{name}_ps = {value * 1e12:.1f}")
        for phase in ("e", "o"):
            late = path.decision_launch(waves, vdd, phase, SETTLE)
            print(f"{corner}_decision_after_sa_{phase}_ps = {late * 1e12:.1f}")
        setup, hold = path.tspc_limits(corner, folder / "tspc")
        for group, (setup_slack, hold_slack) in path.stage_margins(waves, vdd, setup, hold, SETTLE).items():
            if np.isfinite(setup_slack):
                print(f"{corner}_{group}_setup_slack_ps = {setup_slack * 1e12:.1f}")
            if np.isfinite(hold_slack):
                print(f"{corner}_{group}_hold_slack_ps = {hold_slack * 1e12:.1f}")


if __name__ == "__main__":
    main()
