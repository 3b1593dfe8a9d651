"""First-cut CTLE code and slicer thresholds from one corner's ac responses."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from drupa4 import channel, pulse

SWING = 0.5
LEVELS = (-1.0, -1 / 3, 1 / 3, 1.0)
DAC_LSB = 2.11e-3
CODES = 16


@dataclass
class Cursors:
    sample_time: float
    main: float
    others: np.ndarray


@dataclass
class Choice:
    """Eyes and thresholds run from the top down (t_hi, t_mid, t_lo); thresholds are DAC codes."""
    code: int
    sample_time: float
    eyes: tuple
    outer_level: float
    thresholds: tuple
    threshold_volts: tuple
    worst_eyes: np.ndarray


def integrate_window(signal, step, window=pulse.SYMBOL):
    """Centred boxcar average over one window, circular as the FFT pulse is."""
    span = int(round(window / step))
    if span < 2 or span % 2 or abs(span * step - window) > 1e-6 * window:
        raise ValueError(f"window {window:g} s is not an even number of {step:g} s steps")
    signal = np.asarray(signal, float)
    if span >= signal.size:
        raise ValueError("pulse is shorter than the integrating window")
    kernel = np.zeros(signal.size)
    half = span // 2
    kernel[:half + 1] = 1.0
    kernel[-half:] = 1.0
    kernel[half] = kernel[-half] = 0.5
    kernel /= span
    return np.fft.irfft(np.fft.rfft(signal) * np.fft.rfft(kernel), signal.size)


def cursors(time, integrated, interval=pulse.SYMBOL):
    """Main cursor at the largest integrated value, and every other cursor one interval apart."""
    time = np.asarray(time, float)
    step = time[1] - time[0]
    spacing = int(round(interval / step))
    peak = int(np.argmax(integrated))
    indices = np.arange(peak % spacing, time.size, spacing)
    others = integrated[indices[indices != peak]]
    return Cursors(float(time[peak]), float(integrated[peak]), others)


def peak_distortion(main, others, levels=LEVELS):
    """Worst-case eye between adjacent levels, and the thresholds at their midpoints."""
    levels = np.asarray(levels, float)
    if levels.ndim != 1 or levels.size < 2 or np.any(np.diff(levels) <= 0):
        raise ValueError("levels must rise strictly")
    distortion = np.max(np.abs(levels)) * np.sum(np.abs(others))
    eyes = np.diff(levels) * main - 2 * distortion
    thresholds = (levels[1:] + levels[:-1]) / 2 * main
    return eyes, thresholds


def choose(freq, channel_response, ctle_responses, swing=SWING, lsb=DAC_LSB, levels=LEVELS,
           width=pulse.SYMBOL, edge=pulse.EDGE, step=1e-12):
    """CTLE code with the largest worst eye, its sampling time, eyes and thresholds.

    channel_response is the pad voltage per volt of a matched-load transmitter
    and ctle_responses[code] the CTLE output per volt at the pad. The sampling
    time runs from the launch of the symbol to the centre of the window.
    """
    freq, channel_response = pulse.checked_response(freq, channel_response)
    ctle_responses = np.asarray(ctle_responses, dtype=complex)
    if ctle_responses.ndim != 2 or ctle_responses.shape[0] == 0 or ctle_responses.shape[1] != freq.size:
        raise ValueError(f"CTLE responses {ctle_responses.shape} must be codes x {freq.size} frequencies")
    if lsb <= 0 or swing <= 0:
        raise ValueError("swing and DAC LSB must be positive")

    results = []
    for response in ctle_responses:
        time, output = pulse.pulse_response(freq, channel_response * response, width, edge, step)
        integrated = swing * integrate_window(output, step, width)
        found = cursors(time, integrated, width)
        eyes, thresholds = peak_distortion(found.main, found.others, levels)
        results.append((found, eyes, thresholds))

    worst_eyes = np.array([eyes.min() for _, eyes, _ in results])
    code = int(np.argmax(worst_eyes))
    found, eyes, thresholds = results[code]
    return Choice(
        code=code,
        sample_time=found.sample_time,
        eyes=tuple(float(eye) for eye in eyes[::-1]),
        outer_level=found.main * max(levels),
        thresholds=tuple(int(np.round(threshold / lsb)) for threshold in thresholds[::-1]),
        threshold_volts=tuple(float(threshold) for threshold in thresholds[::-1]),
        worst_eyes=worst_eyes,
    )


def ac_deck(header, netlist, route="long", term="rx_term", ctle="ctle", bias="bias", load="",
            codes=range(CODES), start=5e6, stop=20e9, points=4000):
    """Deck of bench transmitter, coupling, channel, termination and CTLE, one ac sweep a code.

    The sweep starts far above the 16 kHz corner of the 100 nF coupling, and
    the pulse holds its lowest point down to dc, so baseline wander is left
    out. A sweep from dc would spread the coupling's zero over the FFT window.
    """
    codes = list(codes)
    lines = [
        f"drupa4 first-cut ac, channel_{route}, {ctle} codes {codes[0]} to {codes[-1]}",
        f".include {Path(header).resolve()}",
        f".include {Path(netlist).resolve()}",
        f".include {channel.netlist(route)}",
        "",
        "vsupply vdd 0 dc {vdd}",
    ]
    if bias:
        lines += [
            "ireference 0 iref dc 20u",
            "rreference iref 0 1meg",
            f"xbias iref ctle_bias integ_bias vdd 0 {bias}",
        ]

    lines += [
        "",
        "* bench transmitter and coupling",
        "vtransmitp sourcep 0 dc 0 ac 1",
        "vtransmitn sourcen 0 dc 0 ac -1",
        "rtransmitp sourcep txp 50",
        "rtransmitn sourcen txn 50",
        "ccouplep txp linep 100n",
        "ccouplen txn linen 100n",
        f"xchannel linep linen padp padn channel_{route}",
        "",
        "* front end",
        f"xterm padp padn vtt vdd 0 {term}",
        f"xctle padp padn outp outn code0 code1 code2 code3 short_en vtt ctle_bias vdd 0 {ctle}",
        load,
        "",
        "* control pins",
    ]
    for pin in ("code0", "code1", "code2", "code3", "short_en"):
        lines += [f"v{pin} {pin}_drive 0 dc 0", f"r{pin} {pin}_drive {pin} 1k"]

    lines += ["", ".control", "let supply = @vsupply[dc]"]
    for code in codes:
        for bit in range(4):
            level = "supply" if code >> bit & 1 else "0"
            lines.append(f"alter vcode{bit} dc = {level}")
        lines += [
            f"ac lin {points} {start:g} {stop:g}",
            "let pad = v(padp) - v(padn)",
            "let gain = (v(outp) - v(outn)) / pad",
            f"wrdata ctle_{code}.txt gain",
        ]
        if code == codes[0]:
            lines.append("wrdata channel.txt pad")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run_ac(folder, header, netlist, route="long", term="rx_term", ctle="ctle", bias="bias", load="",
           codes=range(CODES), **sweep):
    """Write and run the first-cut deck in folder; frequency, channel response, CTLE responses."""
    codes = list(codes)
    for path in (header, netlist):
        if not Path(path).is_file():
            raise FileNotFoundError(f"{path} is missing")
    deck = ac_deck(header, netlist, route, term, ctle, bias, load, codes, **sweep)
    for old in [Path(folder) / "channel.txt"] + [Path(folder) / f"ctle_{code}.txt" for code in codes]:
        old.unlink(missing_ok=True)
    channel.run_ngspice(deck, folder, "firstcut")
    freq, channel_response = channel.read_complex(Path(folder) / "channel.txt")
    responses = []
    for code in codes:
        code_freq, response = channel.read_complex(Path(folder) / f"ctle_{code}.txt")
        if code_freq.shape != freq.shape or np.any(code_freq != freq):
            raise ValueError(f"code {code} was swept on another grid")
        responses.append(response)
    return freq, channel_response, np.array(responses)


def choose_for_corner(header, netlist, folder, route="long", term="rx_term", ctle="ctle", bias="bias",
                      load="", lsb=DAC_LSB):
    freq, channel_response, ctle_responses = run_ac(folder, header, netlist, route, term, ctle, bias, load)
    return choose(freq, channel_response, ctle_responses, lsb=lsb)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m drupa4.firstcut", description=__doc__)
    parser.add_argument("--header", required=True, help="model header, as $SIGNOFF_HEADER gives it")
    parser.add_argument("--netlist", required=True, help="block netlist, as $SIGNOFF_NETLIST gives it")
    parser.add_argument("--folder", required=True, help="run folder")
    parser.add_argument("--route", default="long", choices=channel.ROUTES)
    parser.add_argument("--term", default="rx_term")
    parser.add_argument("--ctle", default="ctle")
    parser.add_argument("--bias", default="bias", help="bias subcircuit, or none")
    parser.add_argument("--load", help="file of SPICE lines loading outp and outn")
    parser.add_argument("--lsb", type=float, default=DAC_LSB, help="DAC LSB at the slicer input, V")
    arguments = parser.parse_args(argv)

    load = Path(arguments.load).read_text() if arguments.load else ""
    bias = None if arguments.bias == "none" else arguments.bias
    choice = choose_for_corner(arguments.header, arguments.netlist, arguments.folder, arguments.route,
                               arguments.term, arguments.ctle, bias, load, arguments.lsb)

    print(f"ctle_code = {choice.code}")
    print(f"sample_time_ps = {choice.sample_time * 1e12:.1f}")
    print(f"outer_level_mv = {choice.outer_level * 1e3:.2f}")
    for name, eye in zip(("upper", "middle", "lower"), choice.eyes):
        print(f"eye_{name}_mv = {eye * 1e3:.2f}")
    for name, code, volts in zip(("hi", "mid", "lo"), choice.thresholds, choice.threshold_volts):
        print(f"threshold_{name}_mv = {volts * 1e3:.2f}")
        print(f"threshold_{name}_code = {code}")
    for code, eye in enumerate(choice.worst_eyes):
        print(f"worst_eye_code{code}_mv = {eye * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
