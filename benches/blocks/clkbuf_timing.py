"""Insertion, phase relations and supply current of clkbuf with estimated loads of both phases."""

import argparse

import clkbuf_deck as bench
from drupa4.lane import read_waveforms

PERIOD = 1e-9
SETTLE = 8e-9
WINDOW = 8e-9


def clock_sources(vdd, start=0.0):
    """CK and CKB from the bench, each through 50 ohm with 50 ps edges."""
    delay = start + PERIOD / 2 - 25e-12
    return "\n".join([
        f"vck cksource 0 pulse(0 {vdd} {delay:.6g} 50p 50p {PERIOD / 2 - 50e-12:.6g} {PERIOD:.6g})",
        f"vckb ckbsource 0 pulse({vdd} 0 {delay:.6g} 50p 50p {PERIOD / 2 - 50e-12:.6g} {PERIOD:.6g})",
        "rck cksource ck 50",
        "rckb ckbsource ckb 50",
    ])


def estimated_loads(phase, supply="vdd"):
    """Gate loads of the four slicer channels of one phase, from the kit's devices.

    Each integrator's tail and DAC switches are taken as 34 um of nfet_01v8, each tdac's clock
    inputs as another 10 um, each StrongARM clock input as a 4 um nfet and a 5 um pfet (about
    10 fF), and each integrator's reset and equalizing devices as 36 um of pfet_01v8.
    """
    lines = []
    for k in range(4):
        lines += [
            f"xtail_{phase}{k} vss_{phase} ck_{phase} vss_{phase} 0 sky130_fd_pr__nfet_01v8 w=34 l=0.15 "
            "ad=9.86 as=9.86 pd=68.6 ps=68.6",
            f"xdac_{phase}{k} vss_{phase} ck_{phase} vss_{phase} 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 "
            "ad=2.9 as=2.9 pd=20.6 ps=20.6",
            f"xlatchn_{phase}{k} vss_{phase} sa_{phase} vss_{phase} 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 "
            "ad=1.16 as=1.16 pd=8.58 ps=8.58",
            f"xlatchp_{phase}{k} {supply} sa_{phase} {supply} {supply} sky130_fd_pr__pfet_01v8 w=5 l=0.15 "
            "ad=1.45 as=1.45 pd=10.6 ps=10.6",
            f"xreset_{phase}{k} {supply} rst_{phase} {supply} {supply} sky130_fd_pr__pfet_01v8 w=36 l=0.15 "
            "ad=10.4 as=10.4 pd=72.6 ps=72.6",
        ]
    lines.append(f"vground_{phase} vss_{phase} 0 0")
    return "\n".join(lines)


def demux_load(phase, supply):
    """The phase's decoder and demux4 on their own supply, with 10 fF logic inputs on the outputs."""
    outputs = " ".join(f"data_{phase}{i}" for i in range(8))
    lines = [
        f"xdecoder_{phase} t_hi_{phase} t_mid_{phase} t_lo_{phase} msb_{phase} lsb_{phase} {supply} 0 decoder",
        f"xdemux_{phase} msb_{phase} lsb_{phase} err_{phase} ck_{phase} ld_{phase} {outputs} err_out_{phase} "
        f"{supply} 0 demux4",
    ]
    lines += [f"clogic_{phase}{i} data_{phase}{i} 0 10f" for i in range(8)]
    lines.append(f"clogic_{phase}_err err_out_{phase} 0 10f")
    return "\n".join(lines)


def measure_lines(vdd, start, stop):
    """Insertion, phase relations and supply current between start and stop."""
    half = vdd / 2
    measures = []

    def between(name, trigger, trigger_edge, target, target_edge, trigger_level=half, target_level=half,
                later=0.0):
        measures.append(
            f".meas tran {name} trig v({trigger}) val={trigger_level:.4g} {trigger_edge}=1 td={start:.6g} "
            f"targ v({target}) val={target_level:.4g} {target_edge}=1 td={start + later:.6g}")

    for phase, pin, pin_rise in (("e", "ck", PERIOD / 2), ("o", "ckb", 0.0)):
        between(f"insertion_rise_{phase}", pin, "rise", f"ck_{phase}", "rise")
        between(f"insertion_fall_{phase}", pin, "fall", f"ck_{phase}", "fall")
        between(f"sa_lag_{phase}", f"ck_{phase}", "fall", f"sa_{phase}", "rise")
        between(f"rst_delay_{phase}", f"sa_{phase}", "rise", f"rst_{phase}", "fall")
        between(f"rst_lead_{phase}", f"rst_{phase}", "rise", f"ck_{phase}", "rise")

        # reset device off (gate 0.4 V below the supply) against tail on (gate at 0.5 V)
        between(f"rst_off_lead_{phase}", f"rst_{phase}", "rise", f"ck_{phase}", "rise",
                trigger_level=vdd - 0.4, target_level=0.5)
        between(f"window_{phase}", f"ck_{phase}", "rise", f"ck_{phase}", "fall", later=pin_rise + 0.3e-9)
        between(f"ck_rise_time_{phase}", f"ck_{phase}", "rise", f"ck_{phase}", "rise",
                trigger_level=0.2 * vdd, target_level=0.8 * vdd)
        between(f"ck_fall_time_{phase}", f"ck_{phase}", "fall", f"ck_{phase}", "fall",
                trigger_level=0.8 * vdd, target_level=0.2 * vdd)
    measures += [
        f".meas tran clk250_period trig v(clk250) val={half:.4g} rise=1 td={start:.6g} "
        f"targ v(clk250) val={half:.4g} rise=2 td={start:.6g}",
        f".meas tran clk250_high trig v(clk250) val={half:.4g} rise=1 td={start:.6g} "
        f"targ v(clk250) val={half:.4g} fall=1 td={start:.6g}",
        f".meas tran supply_clkbuf avg i(vclkbuf) from={start:.6g} to={stop:.6g}",
    ]
    return measures


def timing_deck(corner, sizes=""):
    vdd = bench.vdd_of(corner)
    start, stop = SETTLE, SETTLE + WINDOW
    return "\n".join([
        f"clkbuf timing {corner}",
        bench.header(corner),
        bench.include("tspc", "decoder", "demux4", "clkbuf"),
        f"vclkbuf vdd 0 {vdd}",
        f"vdemux vdd_demux 0 {vdd}",
        clock_sources(vdd),
        f"xclkbuf ck ckb ck_e ck_o sa_e sa_o rst_e rst_o ld_e ld_o clk250 vdd 0 clkbuf {sizes}",
        estimated_loads("e"),
        estimated_loads("o"),
        demux_load("e", "vdd_demux"),
        demux_load("o", "vdd_demux"),
        decision_sources(vdd),
        "clogic_clk250 clk250 0 10f",
        f".tran 1p {stop + 0.1e-9:.6g} 0 5p",
        *measure_lines(vdd, start, stop),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "wrdata clocks.txt v(ck) v(ld_e) v(ld_o) v(clk250)",
        ".endc",
        ".end",
        "",
    ])


def decision_sources(vdd):
    """Slicer decisions held still, through 1 kohm, for the demux loads of the timing deck."""
    lines = []
    for phase in ("e", "o"):
        for name, level in (("t_hi", 0), ("t_mid", vdd), ("t_lo", vdd), ("err", vdd)):
            lines.append(f"v{name}_{phase} {name}_{phase}_source 0 {level}")
            lines.append(f"r{name}_{phase} {name}_{phase}_source {name}_{phase} 1k")
    return "\n".join(lines)


FIGURES = [f"{name}_{phase}" for phase in ("e", "o") for name in (
    "insertion_rise", "insertion_fall", "sa_lag", "rst_delay", "rst_lead", "rst_off_lead", "window",
    "ck_rise_time", "ck_fall_time")] + [
    "clk250_period", "clk250_high", "supply_clkbuf"]


def load_clock_relations(waves, vdd, start):
    """Each load clock's rise and clk250's fall, each after the pin edge that launched it."""
    time = waves["time"]
    pin_rises = bench.edges(time, waves["v(ck)"], vdd / 2, True)
    pin_falls = bench.edges(time, waves["v(ck)"], vdd / 2, False)
    relations = {}
    for name, wave, rising, launches in (
            ("ld_e_after_ck_fall", "v(ld_e)", True, pin_falls),
            ("ld_o_after_ck_rise", "v(ld_o)", True, pin_rises),
            ("clk250_fall_after_ck_rise", "v(clk250)", False, pin_rises)):
        moments = bench.edges(time, waves[wave], vdd / 2, rising)
        moments = moments[moments > start]
        if moments.size == 0:
            raise bench.BenchError(f"{wave} has no {'rising' if rising else 'falling'} edge after {start:g} s")
        relations[name] = max(moment - bench.latest_before(launches, moment) for moment in moments)

    # a tspc output that holds its level through a clock edge can dip toward the other rail
    for name in ("ld_e", "ld_o", "clk250"):
        wave = waves[f"v({name})"]
        rises = bench.edges(time, wave, vdd / 2, True)
        falls = bench.edges(time, wave, vdd / 2, False)
        worst_dip = 0.0
        for fall in falls[falls > start]:
            later = rises[rises > fall]
            if later.size == 0:
                continue
            quiet = (time > fall + 0.4e-9) & (time < later[0] - 0.2e-9)
            worst_dip = max(worst_dip, wave[quiet].max())
        for rise in rises[rises > start]:
            later = falls[falls > rise]
            if later.size == 0:
                continue
            quiet = (time > rise + 0.4e-9) & (time < later[0] - 0.2e-9)
            worst_dip = max(worst_dip, vdd - wave[quiet].min())
        relations[f"{name}_dip"] = worst_dip

    # how long each word has been loaded when the logic samples it
    load_e = bench.edges(time, waves["v(ld_e)"], vdd / 2, True)
    load_o = bench.edges(time, waves["v(ld_o)"], vdd / 2, True)
    sample = bench.edges(time, waves["v(clk250)"], vdd / 2, False)
    sample = sample[sample > start][-1]
    relations["sample_after_ld_e"] = sample - bench.latest_before(load_e, sample)
    relations["sample_after_ld_o"] = sample - bench.latest_before(load_o, sample)
    return relations


def timing(corner, folder, sizes=""):
    text = bench.run(timing_deck(corner, sizes), folder, f"timing_{corner}")
    values = bench.figures(text, FIGURES)
    waves = read_waveforms(folder / "clocks.txt")
    values.update(load_clock_relations(waves, bench.vdd_of(corner), SETTLE))
    return values


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=bench.CHOICES + ("all",), default="all")
    parser.add_argument("--sizes", default="", help="clkbuf parameters to override, as name=value ...")
    args = parser.parse_args()
    corners = bench.CORNERS if args.corner == "all" else (args.corner,)
    folder = bench.scratch("clock") / "clkbuf_timing"
    for corner in corners:
        values = timing(corner, folder / corner, args.sizes)
        vdd = bench.vdd_of(corner)
        for name, value in values.items():
            if name.endswith("_dip"):
                print(f"{corner}_{name}_mv = {value * 1e3:.1f}")
            elif name.startswith("supply"):
                print(f"{corner}_{name}_ma = {-value * 1e3:.3f}")
                print(f"{corner}_{name}_mw = {-value * vdd * 1e3:.3f}")
            else:
                print(f"{corner}_{name}_ps = {value * 1e12:.1f}")


if __name__ == "__main__":
    main()
