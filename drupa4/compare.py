"""Symbols out of the demultiplexers, in the logic's word order, against the symbols sent."""

from dataclasses import dataclass

import numpy as np

from drupa4.transmitter import GRAY_LEVELS

DEPTH = 4
DATA_EVEN = [f"data_e{i}" for i in range(2 * DEPTH)]
DATA_ODD = [f"data_o{i}" for i in range(2 * DEPTH)]


@dataclass
class Comparison:
    symbol_errors: int
    symbols: int
    err_mismatches: int
    offset: int
    loads: int


def vector(waves, name):
    if name not in waves:
        raise ValueError(f"waveform has no vector {name}")
    values = np.asarray(waves[name], dtype=float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise ValueError(f"vector {name} is empty or not finite")
    return values


def crossings(time, signal, threshold, falling=True):
    """Times where signal crosses threshold, by linear interpolation."""
    above = signal > threshold
    if falling:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def sample_bits(time, signal, moments, threshold):
    return (np.interp(moments, time, signal) > threshold).astype(np.uint8)


def assemble(even, odd):
    """Levels from one row of eight bits per phase and load.

    Bits 2j and 2j+1 of a row are the lsb and msb of the j-th oldest symbol of that
    phase, and the even symbol of each pair comes first in time.
    """
    even = np.asarray(even)
    odd = np.asarray(odd)
    if even.shape != odd.shape or even.ndim != 2 or even.shape[1] != 2 * DEPTH:
        raise ValueError("even and odd loads must both be rows of eight bits")
    levels = []
    for row_even, row_odd in zip(even, odd):
        for j in range(DEPTH):
            levels.append(GRAY_LEVELS[(int(row_even[2 * j + 1]), int(row_even[2 * j]))])
            levels.append(GRAY_LEVELS[(int(row_odd[2 * j + 1]), int(row_odd[2 * j]))])
    return np.array(levels, dtype=int)


def align(received, sent, first, count):
    """Offset d with received[k + d] best matching sent[k] for the compared k, and its errors."""
    received = np.asarray(received)
    sent = np.asarray(sent)
    if sent.size < first + count:
        raise ValueError("fewer symbols sent than compared")
    compared = sent[first:first + count]
    offsets = range(-first, received.size - first - count + 1)
    if len(offsets) == 0:
        raise ValueError("received stream does not cover the compared symbols")
    errors = [int(np.count_nonzero(received[first + d:first + d + count] != compared)) for d in offsets]
    best = int(np.argmin(errors))
    if errors[best] > count // 2:
        raise ValueError(f"no alignment of the received symbols: best has {errors[best]} of {count} wrong")
    return offsets[best], errors[best]


def compare(waves, vdd, sent, first=32, count=127):
    time = vector(waves, "time")
    if not np.all(np.diff(time) >= 0):
        raise ValueError("time is not monotonic")
    threshold = vdd / 2.0
    moments = crossings(time, vector(waves, "clk250"), threshold, falling=True)
    if moments.size == 0:
        raise ValueError("clk250 never falls")

    even = np.column_stack([sample_bits(time, vector(waves, n), moments, threshold) for n in DATA_EVEN])
    odd = np.column_stack([sample_bits(time, vector(waves, n), moments, threshold) for n in DATA_ODD])
    err_even = sample_bits(time, vector(waves, "err_e"), moments, threshold)
    err_odd = sample_bits(time, vector(waves, "err_o"), moments, threshold)

    received = assemble(even, odd)
    offset, errors = align(received, sent, first, count)

    mismatches = 0
    for n in range(moments.size):
        newest_even = 2 * DEPTH * n + 2 * DEPTH - 2 - offset
        if first <= newest_even < first + count:
            mismatches += int(err_even[n] != even[n, -1])
        if first <= newest_even + 1 < first + count:
            mismatches += int(err_odd[n] != odd[n, -1])
    return Comparison(errors, count, mismatches, offset, int(moments.size))
