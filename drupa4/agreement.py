"""Slicer-referred inner eye of the lane's middle data slicer against the model's samples of the same symbols."""

from dataclasses import dataclass

import numpy as np

from drupa4.compare import crossings
from drupa4.model import latch
from drupa4.transmitter import UNIT_INTERVAL


@dataclass
class Agreement:
    symbols: np.ndarray
    lane: np.ndarray
    model: np.ndarray
    gain: float
    lane_eye: float
    model_eye: float

    @property
    def percent(self):
        return 100.0 * abs(self.lane_eye - self.model_eye) / self.model_eye


def lane_samples(time, middle, upper, strongarm, pins, vdd, start, clock_delay, codes, lsb, zero, cubic,
                 unit_interval=UNIT_INTERVAL):
    """Symbol index, slicer-referred input and DC gain of every window of one phase.

    middle and upper are the integrating-node differences of the middle and upper data slicers
    of the phase, and codes their DAC codes. The two see the same input, so their difference is
    the integrated step between their thresholds, and dividing it by the distance of the codes'
    thresholds in volts, through the DAC's transfer, gives the integrator's DC gain.
    """
    time = np.asarray(time, float)
    middle = np.asarray(middle, float)
    upper = np.asarray(upper, float)
    middle_code, upper_code = codes
    if upper_code == middle_code:
        raise ValueError("the two slicers share a code, so their difference gives no gain")
    if lsb <= 0:
        raise ValueError("the LSB must be positive")
    edges = crossings(time, np.asarray(strongarm, float), vdd / 2, falling=False)
    rising = crossings(time, np.asarray(pins, float), vdd / 2, falling=False)
    if edges.size == 0 or rising.size == 0:
        raise ValueError("the StrongARM clock or the clock pin never rises")

    indices, readings, steps = [], [], []
    for pin in rising:
        after = edges[edges > pin + unit_interval / 2]
        if after.size == 0 or after[0] > pin + 2 * unit_interval:
            continue
        moment = after[0] - 1e-12
        reading = np.interp(moment, time, middle)
        indices.append(int(round((pin + unit_interval / 2 - clock_delay - start) / unit_interval)))
        readings.append(reading)
        steps.append(reading - np.interp(moment, time, upper))
    if not readings:
        raise ValueError("no window is followed by a StrongARM edge")
    distance = latch.threshold(upper_code, lsb, zero, cubic) - latch.threshold(middle_code, lsb, zero, cubic)
    gain = float(np.median(steps)) / distance
    if not gain > 0:
        raise ValueError(f"the integrator's DC gain reads {gain:g}, not positive")
    threshold = latch.threshold(middle_code, lsb, zero, cubic)
    return np.array(indices), np.array(readings) / gain + threshold, gain


def inner_eye(samples, levels):
    """Lowest +1 sample less the highest -1 sample."""
    samples = np.asarray(samples, float)
    levels = np.asarray(levels)
    upper, lower = samples[levels == 1], samples[levels == -1]
    if upper.size == 0 or lower.size == 0:
        raise ValueError("the compared symbols hold no +1 or no -1")
    return float(upper.min() - lower.max())


def compare(indices, lane, gain, model, sent, first, count, floor=0.9):
    """Inner eyes of the lane and of the model over the compared symbols that the phase decided.

    model holds the model's sample of every symbol sent. A correlation below floor means that
    the windows and the symbols are not aligned, and fails.
    """
    indices = np.asarray(indices)
    lane = np.asarray(lane, float)
    model = np.asarray(model, float)
    sent = np.asarray(sent)
    if model.size != sent.size:
        raise ValueError("the model gives no sample for some symbols sent")
    chosen = (indices >= first) & (indices < first + count)
    if np.count_nonzero(chosen) < 8:
        raise ValueError("fewer than eight compared symbols fall in this phase's windows")
    picked = indices[chosen]
    ours, theirs, levels = lane[chosen], model[picked], sent[picked]
    correlation = float(np.corrcoef(ours, theirs)[0, 1])
    if not correlation >= floor:
        raise ValueError(f"lane and model samples correlate at {correlation:.2f}, below {floor}")
    model_eye = inner_eye(theirs, levels)
    if not model_eye > 0:
        raise ValueError(f"the model's inner eye is closed ({1e3 * model_eye:.1f} mV)")
    return Agreement(picked, ours, theirs, gain, inner_eye(ours, levels), model_eye)
