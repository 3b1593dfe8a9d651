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

from drupa4 import agreement, compare, cores, energy, eye, kit, lane, transmitter  # noqa: E402


def arguments():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"), choices=sorted(kit.CORNERS))
    parser.add_argument("--standin", action="append", default=[], metavar="BLOCK",
                        help="use the behavioural stand-in of BLOCK (or 'all'); outside signoff only")
    parser.add_argument("--codes", metavar="CTLE,HI,MID,LO",
                        help="manual CTLE code and thresholds in DAC codes instead of the first-cut calculation, "
                        "or the CTLE code and the codes of hi, mid, lo and roam of the even phase, then the odd")
    parser.add_argument("--firstcut", action="store_true",
                        help="first-cut codes from the channel and CTLE ac instead of codes trained on the model")
    parser.add_argument("--delay", type=float, metavar="PS", help="clock delay in ps instead of the bench constant")
    parser.add_argument("--folder", type=Path, help="run folder outside signoff (default build/lane/CORNER)")
    parser.add_argument("--blocks", type=Path, metavar="JSON",
                        help="block measurements already made at the corner instead of measuring them; outside signoff only")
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
    channels = [f"{slicer}_{phase}" for phase in "eo" for slicer in lane.SLICERS]
    if len(values) == 4:
        return lane.Codes(values[0], dict(zip(("hi", "mid", "lo"), values[1:])), "manual")
    if len(values) == 1 + len(channels):
        return lane.Codes(values[0], dict(zip(channels, values[1:])), "manual")
    raise ValueError("--codes takes CTLE,HI,MID,LO or CTLE and the eight channels' codes")


def firstcut_codes(corner, header, netlist, folder):
    from drupa4 import firstcut
    place = folder / "firstcut"
    place.mkdir(exist_ok=True)
    choice = firstcut.choose_for_corner(header, netlist, place, load=lane.ctle_load())
    return lane.Codes(choice.code, dict(zip(("hi", "mid", "lo"), choice.thresholds)),
                      f"first-cut from channel and CTLE ac at {corner}, trims 0", choice.sample_time)


def trained_codes(corner, folder, delay, blocks=None):
    """Blocks measured at the corner, the model at the lane's clock delay, and rx_ctrl trained on it.

    The lane's channels carry no mismatch, so the front end's offsets are zero and each channel's
    threshold keeps the measured code-0 flip point.
    """
    import model as model_bench

    from drupa4 import logic
    from drupa4.model import corner as model_corner
    from drupa4.model import frontend, inputs

    record = blocks or model_bench.measured_blocks(corner, folder, "python3 benches/lane.py")
    measured = inputs.read(record)
    if measured.corner != corner:
        raise ValueError(f"{record} holds corner {measured.corner}, not {corner}")
    scanned = model_corner.scan(measured, "long", delay)
    result = model_corner.settle(scanned, delay)
    parameters = frontend.build(result, measured, noise=result.noise)
    trace = logic.train(parameters, folder / "training", seed=model_bench.TRAIN_SEED)
    settled = logic.trained_settling(trace, parameters)
    if logic.adapt_word(trace) is None:
        raise RuntimeError(f"rx_ctrl never reached ADAPT in {trace.words} word clocks on the model of {corner}")
    thresholds = dict(zip(frontend.CHANNELS, (int(code) for code in trace.codes[-1])))
    codes = lane.Codes(int(trace.ctle[-1]), thresholds, f"trained by rx_ctrl on the model of the blocks at {corner}")
    figures = model_figures(result, model_corner.settle(scanned, delay, code=codes.ctle))
    figures.update({"train_settle_words": settled.words, "train_settle_error_mv": 1e3 * settled.error,
                    "lsb_mv": 1e3 * measured.lsb})
    return codes, parameters, measured, figures


def model_figures(best, trained):
    """The model's worst-case eye and BER exponent at its own best code and at the trained code, one delay."""
    if best.choice.delay != trained.choice.delay:
        raise ValueError("the model's best and trained codes must be taken at one clock delay")
    return {"model_code": best.choice.code, "model_eye_worst_mv": 1e3 * best.choice.worst,
            "model_ber_exponent": best.ber_exponent, "trained_eye_worst_mv": 1e3 * trained.choice.worst,
            "trained_ber_exponent": trained.ber_exponent}


def cpu_seconds():
    """User and system time of this process and of the simulators it has waited for."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def main():
    args = arguments()
    cores.RANK = cores.LANE
    inside_signoff = "SIGNOFF_DIR" in os.environ
    if inside_signoff:
        if args.standin or args.blocks:
            raise SystemExit("stand-ins and earlier block measurements are not allowed under signoff")
        folder, header, netlist, standins = signoff_setup()
    else:
        folder, header, netlist, standins = own_setup(args.corner, set(args.standin), args.folder)
    includes = parent_files(set(args.standin), standins, inside_signoff)
    print("stand-ins: " + (", ".join(standins) if standins else "none, every block is transistors"))

    delay = args.delay * 1e-12 if args.delay is not None else lane.CLOCK_DELAY_LONG
    model = None
    if args.codes:
        codes = manual_codes(args.codes)
    elif args.firstcut:
        codes = firstcut_codes(args.corner, header, netlist, folder)
    elif standins:
        raise SystemExit("the trained codes come from the blocks on transistors; give --codes or --firstcut "
                         "with stand-ins")
    else:
        codes, parameters, measured, trained = trained_codes(args.corner, folder, delay, args.blocks)
        model = (parameters, measured)
        for name, value in trained.items():
            print(f"{name} = {value:.6g}")
    print(f"codes: {codes.source}")
    print("codes by channel: " + " ".join(f"{slicer}_{phase} {codes.code(slicer, phase)}"
                                          for phase in "eo" for slicer in lane.SLICERS) + f", ctle {codes.ctle}")
    plan = lane.Plan(clock_delay=delay)

    deck_path = folder / "lane.sp"
    waves_path = folder / "lane.dat"
    deck_path.write_text(lane.deck(plan, codes, header, netlist, includes, waves_path))
    lane.run(deck_path, folder / "lane.log")
    run = "signoff sim" if inside_signoff else " ".join(["python3 benches/lane.py", *sys.argv[1:]])
    lane.write_record(folder / "run.json", run=run, corner=args.corner, clock_delay=plan.clock_delay,
                      ctle_code=codes.ctle, thresholds=codes.thresholds, codes=codes.source, standins=standins)
    waves = lane.read_waveforms(waves_path)
    figures = measure(plan, codes, waves)
    if model is not None:
        figures.update(agreement_figures(plan, codes, waves, *model))
    figures["cpu_s"] = cpu_seconds()
    for name, value in figures.items():
        if not np.isfinite(value):
            raise ValueError(f"figure {name} could not be measured")
        print(f"{name} = {value:.6g}")
    return 0


def agreement_figures(plan, codes, waves, parameters, measured):
    """The even phase's middle slicer, referred to its input, against the model's samples."""
    from drupa4.model import frontend

    indices, samples, gain = agreement.lane_samples(
        waves["time"], waves["intp_mid_e"] - waves["intn_mid_e"], waves["intp_hi_e"] - waves["intn_hi_e"],
        waves["sa_e"], waves["ck"], float(np.mean(waves["vdd"])), plan.start, plan.clock_delay,
        (codes.code("mid", "e"), codes.code("hi", "e")), measured.lsb, measured.zero, measured.cubic)
    model = frontend.slicer_samples(parameters, plan.symbols, codes.ctle)
    found = agreement.compare(indices, samples, gain, model, plan.symbols, plan.preamble, plan.compared)
    return {"eye_agreement_pct": found.percent, "slicer_inner_eye_mv": 1e3 * found.lane_eye,
            "model_inner_eye_mv": 1e3 * found.model_eye, "integrator_dc_gain": found.gain}


def measure(plan, codes, waves):
    vdd = float(np.mean(waves["vdd"]))
    first = plan.preamble
    result = compare.compare(waves, vdd, plan.symbols, first, plan.compared)

    centres = eye.steered_centres(waves["time"], waves["ck_e"], waves["ck_o"], vdd / 2)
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
        "threshold_hi_codes": codes.code("hi", "e"),
        "threshold_mid_codes": codes.code("mid", "e"),
        "threshold_lo_codes": codes.code("lo", "e"),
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
