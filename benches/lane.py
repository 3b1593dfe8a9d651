#!/usr/bin/env python3
"""PRBS7 PAM4 through the long channel into the whole receiver, bits compared with those sent."""

import argparse
import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from drupa4 import compare, energy, eye, kit, lane, transmitter  # noqa: E402

# Launch of a symbol to the centre of its window at the CK pin, the same at every corner.
# The first-cut calculation at tt put the window centre 1753 ps after launch, and clkbuf
# delays the window 76 to 80 ps behind the pin at tt, so the pin leads by that much and
# the integrating window itself sits on the first-cut time.
CLOCK_DELAY_LONG = 1670e-12


def arguments():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"), choices=sorted(kit.CORNERS))
    parser.add_argument("--standin", action="append", default=[], metavar="BLOCK",
                        help="use the behavioural stand-in of BLOCK (or 'all'); outside signoff only")
    parser.add_argument("--codes", metavar="CTLE,HI,MID,LO",
                        help="manual CTLE code and thresholds in DAC codes instead of the first-cut calculation")
    parser.add_argument("--delay", type=float, metavar="PS", help="clock delay in ps instead of the bench constant")
    parser.add_argument("--folder", type=Path, help="run folder outside signoff (default build/lane/CORNER)")
    return parser.parse_args()


def signoff_setup():
    folder = Path(os.environ["SIGNOFF_DIR"])
    return folder, Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), []


def own_setup(corner, requested, folder):
    """Header from the kit and a netlist of the leaf files, stand-ins where asked or missing."""
    folder = (folder or ROOT / "build" / "lane" / corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(kit.header(corner))
    standins = []
    texts = []
    for block in lane.LEAVES:
        real = ROOT / "spice" / f"{block}.spice"
        if "all" in requested or block in requested or not real.exists():
            standins.append(block)
            real = ROOT / "benches" / "beh" / f"{block}.spice"
        texts.append(real.read_text())
    netlist = folder / "netlist.spice"
    netlist.write_text("\n".join(texts))
    return folder, header, netlist, standins


def parent_files(requested, standins, inside_signoff):
    paths = []
    for block in lane.PARENTS:
        real = ROOT / "spice" / f"{block}.spice"
        if not inside_signoff and ("all" in requested or block in requested or not real.exists()):
            real = ROOT / "benches" / "beh" / f"{block}.spice"
            standins.append(block)
        paths.append(real)
    paths.append(ROOT / "spice" / "rx_afe.spice")
    channel = ROOT / "channel" / "long.spice"
    if not channel.exists() and not inside_signoff:
        channel = ROOT / "benches" / "beh" / "channel_long.spice"
        standins.append("channel_long")
    paths.append(channel)
    for path in paths:
        if not path.exists():
            raise FileNotFoundError(f"{path.relative_to(ROOT)} is missing")
    return paths


def manual_codes(text):
    values = [int(word) for word in text.split(",")]
    if len(values) != 4:
        raise ValueError("--codes takes CTLE,HI,MID,LO")
    return lane.Codes(values[0], dict(zip(("hi", "mid", "lo"), values[1:])), "manual")


def firstcut_codes(corner, header, netlist, folder):
    from drupa4 import firstcut
    place = folder / "firstcut"
    place.mkdir(exist_ok=True)
    choice = firstcut.choose_for_corner(header, netlist, place, load=lane.ctle_load())
    return lane.Codes(choice.code, dict(zip(("hi", "mid", "lo"), choice.thresholds)),
                      f"first-cut from channel and CTLE ac at {corner}, trims 0", choice.sample_time)


def cpu_seconds():
    """User and system time of this process and of the simulators it has waited for."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def main():
    args = arguments()
    inside_signoff = "SIGNOFF_DIR" in os.environ
    if inside_signoff:
        if args.standin:
            raise SystemExit("stand-ins are not allowed under signoff")
        folder, header, netlist, standins = signoff_setup()
    else:
        folder, header, netlist, standins = own_setup(args.corner, set(args.standin), args.folder)
    includes = parent_files(set(args.standin), standins, inside_signoff)
    print("stand-ins: " + (", ".join(standins) if standins else "none, every block is transistors"))

    codes = manual_codes(args.codes) if args.codes else firstcut_codes(args.corner, header, netlist, folder)
    print(f"codes: {codes.source}")
    delay = args.delay * 1e-12 if args.delay is not None else CLOCK_DELAY_LONG
    plan = lane.Plan(clock_delay=delay)

    deck_path = folder / "lane.sp"
    waves_path = folder / "lane.dat"
    deck_path.write_text(lane.deck(plan, codes, header, netlist, includes, waves_path))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(ROOT / "drupa4" / "ngspice"))
    lane.run(deck_path, folder / "lane.log", environment)
    run = "signoff sim" if inside_signoff else " ".join(["python3 benches/lane.py", *sys.argv[1:]])
    lane.write_record(folder / "run.json", run=run, corner=args.corner, clock_delay=plan.clock_delay,
                      ctle_code=codes.ctle, thresholds=codes.thresholds, codes=codes.source, standins=standins)
    figures = measure(plan, codes, lane.read_waveforms(waves_path))
    figures["cpu_s"] = cpu_seconds()
    for name, value in figures.items():
        if not np.isfinite(value):
            raise ValueError(f"figure {name} could not be measured")
        print(f"{name} = {value:.6g}")
    return 0


def measure(plan, codes, waves):
    vdd = float(np.mean(waves["vdd"]))
    first = plan.preamble
    result = compare.compare(waves, vdd, plan.symbols, first, plan.compared)

    centres = eye.window_centres(waves["time"], waves["ck"], waves["ckb"], vdd / 2)
    ctle = waves["ctlep"] - waves["ctlen"]
    opening = eye.measure(waves["time"], ctle, centres, plan.symbols, first, plan.compared)

    start, stop = plan.window
    spent = energy.energy_per_bit(waves["time"], waves["vdd"], waves["idd"],
                                  (waves["padp"], waves["padn"]), (waves["ipadp"], waves["ipadn"]),
                                  start, stop, 2 * plan.compared)

    pins = compare.crossings(waves["time"], waves["ck"], vdd / 2, falling=False)
    tails = compare.crossings(waves["time"], waves["ck_e"], vdd / 2, falling=False)
    insertion = np.median([tails[tails > pin][0] - pin for pin in pins[:-1] if np.any(tails > pin)])

    pads = waves["padp"] - waves["padn"]
    baseline = transmitter.preamble_baseline(waves["time"], pads, plan.symbols, plan.start,
                                             plan.clock_delay, plan.preamble, plan.preamble + plan.compared)

    figures = {
        "symbol_errors": result.symbol_errors,
        "symbols": result.symbols,
        "bits_compared": 2 * result.symbols,
        "err_mismatches": result.err_mismatches,
        "eye_height_mv": 1e3 * opening.height,
        "eye_width_ui": opening.width,
        "eye_top_mv": 1e3 * opening.heights[0],
        "eye_middle_mv": 1e3 * opening.heights[1],
        "eye_bottom_mv": 1e3 * opening.heights[2],
        "energy_pj_per_bit": spent.pj_per_bit,
        "supply_mw": 1e3 * spent.supply / (stop - start),
        "termination_mw": 1e3 * spent.termination / (stop - start),
        "pad_mean_mv": 1e3 * baseline,
        "ctle_code": codes.ctle,
        "threshold_hi_codes": codes.thresholds["hi"],
        "threshold_mid_codes": codes.thresholds["mid"],
        "threshold_lo_codes": codes.thresholds["lo"],
        "clock_delay_ps": 1e12 * plan.clock_delay,
        "clock_insertion_ps": 1e12 * insertion,
        "latency_symbols": result.offset,
    }
    if np.isfinite(codes.sample_time):
        figures["firstcut_sample_time_ps"] = 1e12 * codes.sample_time
    return figures


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, FileNotFoundError, KeyError) as fault:
        print(f"lane: {fault}", file=sys.stderr)
        sys.exit(1)
