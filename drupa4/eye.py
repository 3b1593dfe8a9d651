"""PAM4 eye of a differential waveform sampled at the integrating-window centres."""

from dataclasses import dataclass

import numpy as np

from drupa4.compare import crossings
from drupa4.transmitter import UNIT_INTERVAL


@dataclass
class Eye:
    height: float
    width: float
    heights: tuple
    offset: int
    correlation: float
    centres: np.ndarray


def window_centres(time, ck, ckb, threshold, unit_interval=UNIT_INTERVAL):
    """Centres of the even (CK high) and odd (CKB high) windows, in time order."""
    time = np.asarray(time, dtype=float)
    rising = [crossings(time, np.asarray(clock, dtype=float), threshold, falling=False) for clock in (ck, ckb)]
    if min(edges.size for edges in rising) == 0:
        raise ValueError("a clock pin never rises")
    return np.sort(np.concatenate(rising)) + unit_interval / 2


def steered_centres(time, ck_e, ck_o, threshold):
    """Centres of the integrating windows, between each phase clock's rising and falling crossings, in time order.

    The integrator steers its input onto the integrating nodes while its phase's local clock is high, so
    its window lies one clkbuf insertion after the pin's half period.
    """
    time = np.asarray(time, dtype=float)
    centres = []
    for clock in (ck_e, ck_o):
        clock = np.asarray(clock, dtype=float)
        rising = crossings(time, clock, threshold, falling=False)
        falling = crossings(time, clock, threshold, falling=True)
        if rising.size == 0 or falling.size == 0:
            raise ValueError("a phase clock never rises or never falls")
        for edge in rising:
            after = falling[falling > edge]
            if after.size:
                centres.append((edge + after[0]) / 2)
    return np.sort(np.array(centres))


def eye_heights(samples, levels):
    """Top, middle and bottom eye heights; negative when an eye is closed."""
    samples = np.asarray(samples, dtype=float)
    levels = np.asarray(levels)
    groups = []
    for level in (-3, -1, 1, 3):
        chosen = samples[levels == level]
        if chosen.size == 0:
            raise ValueError(f"no symbol at level {level:+d}")
        groups.append(chosen)
    return tuple(groups[i + 1].min() - groups[i].max() for i in (2, 1, 0))


def align(samples, sent, first, count):
    """Offset d with samples[k + d] best correlated with sent[k] over the compared k."""
    samples = np.asarray(samples, dtype=float)
    sent = np.asarray(sent, dtype=float)
    if sent.size < first + count:
        raise ValueError("fewer symbols sent than compared")
    compared = sent[first:first + count]
    offsets = range(-first, samples.size - first - count + 1)
    if len(offsets) == 0:
        raise ValueError("waveform does not cover the compared symbols")
    scores = [np.corrcoef(samples[first + d:first + d + count], compared)[0, 1] for d in offsets]
    scores = np.nan_to_num(np.array(scores), nan=-1.0)
    best = int(np.argmax(scores))
    if scores[best] < 0.5:
        raise ValueError(f"no alignment of the sampled levels: best correlation {scores[best]:.2f}")
    return offsets[best], float(scores[best])


def measure(time, differential, centres, sent, first=32, count=127,
            unit_interval=UNIT_INTERVAL, step=5e-12):
    time = np.asarray(time, dtype=float)
    differential = np.asarray(differential, dtype=float)
    centres = np.asarray(centres, dtype=float)
    if time.size < 2 or time.size != differential.size:
        raise ValueError("differential and time vectors are missing or of unequal length")
    if not np.all(np.diff(time) >= 0):
        raise ValueError("time is not monotonic")
    inside = (centres - unit_interval / 2 >= time[0]) & (centres + unit_interval / 2 <= time[-1])
    centres = centres[inside]

    offset, correlation = align(np.interp(centres, time, differential), sent, first, count)
    levels = np.asarray(sent)[first:first + count]
    chosen = centres[first + offset:first + offset + count]

    def worst(shift):
        return eye_heights(np.interp(chosen + shift, time, differential), levels)

    heights = worst(0.0)
    shifts = np.arange(0.0, unit_interval / 2 + step / 2, step)
    edges = []
    for sign in (1.0, -1.0):
        previous = min(heights)
        reach = 0.0
        if previous > 0:
            reach = shifts[-1]
            for shift in shifts[1:]:
                current = min(worst(sign * shift))
                if current <= 0:
                    reach = shift - step * current / (current - previous)
                    break
                previous = current
        edges.append(reach)
    return Eye(min(heights), sum(edges) / unit_interval, heights, offset, correlation, chosen)
