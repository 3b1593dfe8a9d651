"""Statistical eye and bit error rate of the slicer-referred samples.

This is an estimate, and it assumes:

- the four PAM4 symbols are equally likely and independent, so the ISI is the
  distribution of the sum over the other cursors of a random level times the
  cursor, taken on a voltage grid of resolution;
- the noise is Gaussian, white from one decision to the next, and referred to
  the slicer input;
- the jitter is Gaussian and moves the clock edge of one window by the same
  time for every cursor. It is referred to the slicer input through the slope
  of the slicer-referred pulse: a symbol of level a0 sees
  jitter^2 (a0^2 s0^2 + E[a^2] sum of the other slopes squared), where s are
  the slopes at the cursors. This is linear in the jitter and treats the
  jitter's share as independent of the ISI;
- Gray coding, so a decision one level off costs one bit of two. A decision
  two levels off is counted as one bit, which matters only where the rate is
  high;
- every threshold sits at the centre of its eye unless offset is given, and
  log_off_centre_rates moves each one by a threshold error to its worse side.
"""

import numpy as np
from scipy.special import log_ndtr, logsumexp

NOISE = 2e-3
JITTER = 4e-12
RESOLUTION = 10e-6


def isi_distribution(others, levels, resolution=RESOLUTION):
    """Values and probabilities of the sum over other cursors of an equally likely level times the cursor."""
    others = np.asarray(others, float)
    levels = np.asarray(levels, float)
    reach = np.max(np.abs(levels)) * np.sum(np.abs(others))
    half = int(np.ceil(reach / resolution)) + others.size + 1
    probabilities = np.zeros(2 * half + 1)
    probabilities[half] = 1.0
    for cursor in others:
        shifts = np.round(levels * cursor / resolution).astype(int)
        if not np.any(shifts):
            continue
        probabilities = sum(np.roll(probabilities, shift) for shift in shifts) / levels.size
    values = resolution * np.arange(-half, half + 1)
    kept = probabilities > 0
    return values[kept], probabilities[kept]


def spreads(slopes, main, levels, noise=NOISE, jitter=JITTER):
    """rms of noise and jitter at the slicer for a symbol of each level."""
    slopes = np.asarray(slopes, float)
    levels = np.asarray(levels, float)
    others = np.sum(np.delete(slopes, main) ** 2) * np.mean(levels**2)
    return np.sqrt(noise**2 + jitter**2 * (levels**2 * slopes[main] ** 2 + others))


def level_tails(voltages, cursors, main, slopes, levels, noise=NOISE, jitter=JITTER, resolution=RESOLUTION):
    """log probabilities that a symbol of each level lands above and below each voltage, each (levels, voltages)."""
    cursors = np.asarray(cursors, float)
    levels = np.asarray(levels, float)
    voltages = np.atleast_1d(np.asarray(voltages, float))
    values, probabilities = isi_distribution(np.delete(cursors, main), levels, resolution)
    weights = np.log(probabilities)
    sigma = spreads(slopes, main, levels, noise, jitter)
    if not np.all(sigma > 0):
        raise ValueError("noise and jitter give no spread; the tails are undefined")
    above = np.empty((levels.size, voltages.size))
    below = np.empty_like(above)
    for index, level in enumerate(levels):
        distance = (level * cursors[main] + values[None, :] - voltages[:, None]) / sigma[index]
        above[index] = logsumexp(weights + log_ndtr(distance), axis=1)
        below[index] = logsumexp(weights + log_ndtr(-distance), axis=1)
    return above, below


def centred_thresholds(cursors, main, levels, offset=0.0):
    """Thresholds at the centres of the three eyes, rising."""
    levels = np.asarray(levels, float)
    return (levels[1:] + levels[:-1]) / 2 * cursors[main] + offset


def log_error_rates(cursors, main, slopes, levels, noise=NOISE, jitter=JITTER, offset=0.0,
                    resolution=RESOLUTION):
    """log10 of the bit error rate of each threshold (hi, mid, lo) and of the link.

    A threshold errs when the level below it lands above or the level above it
    lands below, each a quarter of the symbols and one bit of two.
    """
    levels = np.asarray(levels, float)
    thresholds = centred_thresholds(cursors, main, levels, offset)
    above, below = level_tails(thresholds, cursors, main, slopes, levels, noise, jitter, resolution)
    rising = np.array([np.logaddexp(above[j, j], below[j + 1, j]) for j in range(thresholds.size)])
    rising += np.log(1 / (2 * levels.size))
    link = logsumexp(rising)
    return tuple(float(rate) for rate in rising[::-1] / np.log(10)), float(link / np.log(10))


def log_off_centre_rates(cursors, main, slopes, levels, error, noise=NOISE, jitter=JITTER,
                         resolution=RESOLUTION):
    """log10 bit error rates as log_error_rates gives them, each threshold moved by error to its worse side."""
    shifted = [log_error_rates(cursors, main, slopes, levels, noise, jitter, sign * error, resolution)[0]
               for sign in (1.0, -1.0)]
    rates = np.maximum(*np.array(shifted))
    return tuple(float(rate) for rate in rates), float(logsumexp(rates * np.log(10)) / np.log(10))
