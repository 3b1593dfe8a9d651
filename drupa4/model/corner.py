"""The model of one corner and route: pulses, slicer-referred eyes, choice of code and delay, error rate."""

from dataclasses import dataclass, field

import numpy as np

from drupa4.model import distortion, latch, link, statistics

DELAY_STEP = 1e-12


@dataclass
class Result:
    corner: str
    route: str
    source: str
    span: float
    aperture: latch.Aperture
    level_ratio: float
    levels: np.ndarray
    pulse_check: float
    aperture_points: int
    delays: np.ndarray
    scans: np.ndarray
    choice: distortion.Choice
    cursors: np.ndarray
    main: int
    slopes: np.ndarray
    log_rates: tuple
    log_rate: float
    log_rate_off_centre: float
    noise: float
    jitter: float
    folded: list = field(repr=False)
    edges: np.ndarray = field(repr=False)

    @property
    def ber_exponent(self):
        return -self.log_rate


def slicer_pulses(freq, channel, ctle, aperture, span=link.SPAN):
    """Clock-edge times and the slicer-referred pulse of every CTLE code, each on the first code's axis."""
    common, folded = None, []
    for response in ctle:
        time, output = link.pulse_response(freq, channel, response, span)
        edges, slicer = latch.linear_front_end(time, output, aperture)
        common = edges if common is None else common
        folded.append(latch.onto_axis(common, edges, slicer))
    return common, folded


def fold_codes(blocks, route, aperture, span=link.SPAN):
    """Slicer-referred pulse of every CTLE code, and the pulse check of the channel alone."""
    channel = blocks.channels[route]
    time, pad = link.pulse_response(blocks.freq, channel, span=span)
    check = link.pulse_check(blocks.freq, channel, time, pad)
    edges, folded = slicer_pulses(blocks.freq, channel, blocks.ctle, aperture, span)
    return edges, folded, check


def sampling(edges, pulse, delay):
    """Cursors of a slicer-referred pulse at a clock delay, the main cursor's index, and the slopes there."""
    cursors, main = latch.ideal_sampler(edges, pulse, delay)
    slopes, _ = latch.ideal_sampler(edges, np.gradient(pulse, edges), delay)
    return cursors, main, slopes


def delay_grid(edges, folded, applied=None, unit_interval=link.UNIT_INTERVAL, step=DELAY_STEP):
    """Clock delays from a symbol before to a symbol after the slicer-referred peaks of every code."""
    peaks = [edges[int(np.argmax(pulse))] + unit_interval / 2 for pulse in folded]
    first, last = min(peaks) - unit_interval, max(peaks) + unit_interval
    if applied is not None:
        first, last = min(first, applied), max(last, applied)
    return step * np.arange(np.floor(first / step), np.ceil(last / step) + 1)


@dataclass
class Scan:
    """The costly part of a corner: slicer-referred pulses of every code and their eyes at every delay."""
    blocks: object = field(repr=False)
    route: str
    span: float
    aperture: latch.Aperture
    level_ratio: float
    levels: np.ndarray
    pulse_check: float
    edges: np.ndarray = field(repr=False)
    folded: list = field(repr=False)
    delays: np.ndarray = field(repr=False)
    scans: np.ndarray = field(repr=False)


def scan(blocks, route="long", applied=None, span=link.SPAN):
    if route not in blocks.channels:
        raise ValueError(f"unknown route {route!r}")
    aperture = latch.aperture(blocks.aperture_offsets, blocks.aperture)
    ratio = link.level_ratio(blocks.dc_input, blocks.dc_output, link.pad_inner_level(blocks.channels[route]))
    levels = link.symbol_levels(ratio / 3)
    edges, folded, check = fold_codes(blocks, route, aperture, span)
    delays = delay_grid(edges, folded, applied)
    scans = np.array([distortion.eye_scan(edges, pulse, delays, levels) for pulse in folded])
    return Scan(blocks, route, span, aperture, ratio, levels, check, edges, folded, delays, scans)


def settle(scanned, applied=None, noise=statistics.NOISE, jitter=statistics.JITTER,
           residual_offset=distortion.RESIDUAL_OFFSET, tracking=distortion.TRACKING, code=None):
    """Code, delay, budget and error rate of a scanned corner, at the applied delay or its own best.

    code, with an applied delay, takes that CTLE code in place of the best one there.
    """
    blocks = scanned.blocks
    choice = distortion.choose(scanned.delays, scanned.scans, blocks.lsb / 2, applied, residual_offset, tracking,
                               code)
    cursors, main, slopes = sampling(scanned.edges, scanned.folded[choice.code], choice.delay)
    rates, rate = statistics.log_error_rates(cursors, main, slopes, scanned.levels, noise, jitter)
    _, off_centre = statistics.log_off_centre_rates(cursors, main, slopes, scanned.levels, choice.budget.errors,
                                                    noise, jitter)
    return Result(blocks.corner, scanned.route, blocks.source, scanned.span, scanned.aperture, scanned.level_ratio,
                  scanned.levels, scanned.pulse_check, blocks.aperture.size, scanned.delays, scanned.scans, choice,
                  cursors, main, slopes, rates, rate, off_centre, noise, jitter, scanned.folded, scanned.edges)


def evaluate(blocks, route="long", applied=None, noise=statistics.NOISE, jitter=statistics.JITTER,
             residual_offset=distortion.RESIDUAL_OFFSET, tracking=distortion.TRACKING, span=link.SPAN):
    return settle(scan(blocks, route, applied, span), applied, noise, jitter, residual_offset, tracking)


def worst_eye(blocks, route="long", applied=None, span=link.SPAN):
    """Worst-case eye at the best code, at the applied delay or the corner's own best, on a pulse of span."""
    scanned = scan(blocks, route, applied, span)
    return distortion.choose(scanned.delays, scanned.scans, blocks.lsb / 2, applied).worst


def common_delay(scanned, residual_offset=distortion.RESIDUAL_OFFSET, tracking=distortion.TRACKING):
    """The one clock delay for all scanned corners, and each corner's margin there."""
    return distortion.common_delay([
        (each.delays, each.scans, residual_offset + each.blocks.lsb / 2 + tracking) for each in scanned])
