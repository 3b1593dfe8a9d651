"""Transmitted levels, the CTLE's compression of the outer levels, and the pulse through channel and CTLE."""

import numpy as np

from drupa4 import pulse, transmitter

UNIT_INTERVAL = transmitter.UNIT_INTERVAL
SWING = transmitter.SWING
STEP = 1e-12
SPAN = pulse.SPAN
# the first model's span, whose eyes are printed beside those of SPAN
SHORT_SPAN = 40e-9
CHECK_BAND = 1.5e9
CHECK_LOW_BAND = 25e6
CHECK_POINTS = 64


def symbol_levels(outer_scale=1.0, swing=SWING):
    """Differential transmitter voltage of the four PAM4 symbols, bottom to top, into a matched load."""
    inner = swing / 6
    return inner * np.array([-3 * outer_scale, -1.0, 1.0, 3 * outer_scale])


def level_ratio(input_v, output_v, inner_v):
    """Outer-to-inner level ratio of the CTLE's DC transfer at the pad's inner level inner_v.

    The odd part of the transfer is used, so an output offset does not tilt the ratio.
    """
    input_v = np.asarray(input_v, float)
    output_v = np.asarray(output_v, float)
    if not 0 < 3 * inner_v <= min(-input_v[0], input_v[-1]):
        raise ValueError(f"outer level {3 * inner_v:g} V lies outside the DC transfer")

    def odd(level):
        return (np.interp(level, input_v, output_v) - np.interp(-level, input_v, output_v)) / 2

    inner = odd(inner_v)
    if inner <= 0:
        raise ValueError("the DC transfer does not rise through the inner level")
    return odd(3 * inner_v) / inner


def pad_inner_level(channel, swing=SWING):
    """Inner PAM4 level at the pad after a long run of one symbol, from the lowest frequency given."""
    return abs(channel[0]) * swing / 6


def pulse_response(freq, channel, ctle=1.0, span=SPAN):
    """Time from the symbol's launch and the CTLE output for one symbol of one volt, over span."""
    return pulse.pulse_response(freq, channel * ctle, step=STEP, span=span)


def pulse_check(freq, response, time, output, band=CHECK_BAND, low_band=CHECK_LOW_BAND):
    """Largest relative difference between the pulse's spectrum and the response it came from.

    The Fourier transform of the pulse, taken directly at the response's own
    frequencies and divided by the symbol's spectrum, must give the response
    back in magnitude and phase. Every frequency below low_band is taken, and
    up to CHECK_POINTS more up to band. A frequency off the FFT grid of the
    span sees a tail cut off at the span's end or wrapped onto its start, so
    a span too short for the slow parts of the channel shows here, as do a grid
    too coarse for the delay and a time axis off by a few picoseconds. The
    band stays below 2 GHz, where the spectrum of a 500 ps symbol has its first
    zero.
    """
    freq = np.asarray(freq, float)
    time = np.asarray(time, float)
    step = time[1] - time[0]
    low = np.nonzero((freq > 0) & (freq < low_band))[0]
    high = np.nonzero((freq >= low_band) & (freq <= band))[0]
    if low.size == 0 or high.size == 0:
        raise ValueError(f"the response needs frequencies both below {low_band:g} Hz and up to {band:g} Hz")
    inside = np.concatenate([low, high[::int(np.ceil(high.size / CHECK_POINTS))]])
    spectrum = np.exp(-2j * np.pi * np.outer(freq[inside], time)) @ np.asarray(output, float) * step
    spectrum /= pulse.symbol_spectrum(freq[inside])
    return float(np.max(np.abs(spectrum / response[inside] - 1)))
