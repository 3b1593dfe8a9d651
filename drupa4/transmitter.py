"""Bench transmitter: Gray-coded PAM4 PRBS7 as a PWL pair, and what reaches the pads of it."""

import numpy as np

UNIT_INTERVAL = 500e-12
EDGE = 60e-12
SWING = 1.0
SOURCE_OHMS = 50.0
PRBS7_SEED = 0x7F
PRBS15_SEED = 0x7FFF

GRAY_LEVELS = {(0, 0): -3, (0, 1): -1, (1, 1): 1, (1, 0): 3}
LEVEL_BITS = {level: bits for bits, level in GRAY_LEVELS.items()}


def prbs7(count, seed=PRBS7_SEED):
    """Bits of x^7 + x^6 + 1 in a Fibonacci register."""
    if not 0 < seed < 128:
        raise ValueError(f"PRBS7 seed {seed} is not a nonzero 7-bit state")
    state = seed
    bits = np.empty(count, dtype=np.uint8)
    for i in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits[i] = new
    return bits


def prbs15(count, seed=PRBS15_SEED):
    """Bits of x^15 + x^14 + 1 in a Fibonacci register."""
    if not 0 < seed < 1 << 15:
        raise ValueError(f"PRBS15 seed {seed} is not a nonzero 15-bit state")
    state = seed
    bits = np.empty(count, dtype=np.uint8)
    for i in range(count):
        new = ((state >> 14) ^ (state >> 13)) & 1
        state = ((state << 1) | new) & 0x7FFF
        bits[i] = new
    return bits


def gray_level(msb, lsb):
    return GRAY_LEVELS[(int(msb), int(lsb))]


def symbols(count, seed=None, order=7):
    """PAM4 levels in units of -3, -1, +1, +3 from PRBS7 or PRBS15; the earlier bit of each pair is the lsb."""
    if order == 7:
        bits = prbs7(2 * count, PRBS7_SEED if seed is None else seed)
    elif order == 15:
        bits = prbs15(2 * count, PRBS15_SEED if seed is None else seed)
    else:
        raise ValueError(f"no PRBS of order {order}; choose 7 or 15")
    return np.array([gray_level(msb, lsb) for lsb, msb in zip(bits[0::2], bits[1::2])], dtype=int)


def waveform(levels, start, unit_interval=UNIT_INTERVAL, edge=EDGE, swing=SWING, common=0.0):
    """Open-circuit source voltages of both sides as PWL corners (time, vp, vn).

    The source is held at its common mode until start, so the coupling capacitors
    charge to the mean in the operating point. Each side swings swing/2 at the outer
    levels, which gives swing peak to peak differential into a matched load.
    """
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or levels.size == 0:
        raise ValueError("no symbols to send")
    if not set(np.unique(levels)) <= {-3.0, -1.0, 1.0, 3.0}:
        raise ValueError("symbols must be PAM4 levels -3, -1, +1, +3")
    if not 0 < edge < unit_interval:
        raise ValueError("edge must be shorter than a symbol")

    side = levels / 3.0 * swing / 2.0
    times = [0.0]
    values = [0.0]
    previous = 0.0
    for k, value in enumerate(side):
        if value != previous:
            launch = start + k * unit_interval
            times += [launch, launch + edge]
            values += [previous, value]
            previous = value
    times = np.array(times)
    values = np.array(values)
    return times, common + values, common - values


def pwl_text(times, values):
    pairs = " ".join(f"{t:.6e} {v:.6f}" for t, v in zip(times, values))
    return f"PWL({pairs})"


def launch_times(count, start, unit_interval=UNIT_INTERVAL):
    return start + unit_interval * np.arange(count)


def preamble_baseline(time, differential, sent, start, sample_delay, count, fit_count,
                      unit_interval=UNIT_INTERVAL, precursors=3, postcursors=30):
    """Mean of a received differential over the first count symbols, less what the symbols carry.

    The differential is sampled once a symbol at sample_delay after each launch. A linear
    channel (pre- and postcursors on the sent levels, idle before start) plus a constant is
    fitted over fit_count symbols, because the preamble alone is too short to pin down a
    long tail. What the fitted cursors leave of the preamble samples is the baseline that
    charged coupling capacitors would add.
    """
    time = np.asarray(time, dtype=float)
    differential = np.asarray(differential, dtype=float)
    sent = np.asarray(sent, dtype=float)
    if time.size < 2 or time.size != differential.size:
        raise ValueError("pad differential and time vectors are missing or of unequal length")
    if not np.all(np.diff(time) >= 0):
        raise ValueError("time is not monotonic")
    taps = precursors + postcursors + 1
    if count < 1 or fit_count < max(count, 3 * taps) or sent.size < fit_count + precursors:
        raise ValueError("too few symbols for the fit")

    moments = start + sample_delay + unit_interval * np.arange(fit_count)
    if moments[0] < time[0] or moments[-1] > time[-1]:
        raise ValueError("fitted symbols lie outside the waveform")
    samples = np.interp(moments, time, differential)

    matrix = np.zeros((fit_count, taps + 1))
    for k in range(fit_count):
        for j in range(taps):
            index = k + precursors - j
            if 0 <= index < sent.size:
                matrix[k, j] = sent[index]
        matrix[k, taps] = 1.0
    solution, *_ = np.linalg.lstsq(matrix, samples, rcond=None)
    carried = matrix[:count, :taps] @ solution[:taps]
    return float(np.mean(samples[:count] - carried))
