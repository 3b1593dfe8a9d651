"""Pulse response of one trapezoidal symbol through a sampled frequency response."""

import numpy as np

SYMBOL = 500e-12
EDGE = 60e-12
# the channel ladders' slowest branches have time constants near 50 ns; on 400 ns the
# worst-case eye of the measured blocks moved by less than 0.01 mV when the span was doubled
SPAN = 400e-9


def symbol_shape(time, width=SYMBOL, edge=EDGE):
    """Unit symbol whose rise starts at t = 0, 50% points exactly width apart."""
    time = np.asarray(time, float)
    if edge == 0:
        return ((time >= 0) & (time < width)).astype(float)
    return np.clip(time / edge, 0, 1) - np.clip((time - width) / edge, 0, 1)


def symbol_spectrum(freq, width=SYMBOL, edge=EDGE):
    """Fourier transform of symbol_shape: a width boxcar convolved with a unit-area edge boxcar."""
    freq = np.asarray(freq, float)
    return width * np.sinc(freq * width) * np.sinc(freq * edge) * np.exp(-1j * np.pi * freq * (width + edge))


def checked_response(freq, response):
    """Frequency grid and complex response as arrays, or ValueError."""
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response, dtype=complex)
    if freq.ndim != 1 or response.shape != freq.shape:
        raise ValueError(f"frequency {freq.shape} and response {response.shape} must be equal 1-D arrays")
    if freq.size < 4:
        raise ValueError("a response needs at least four frequencies")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(response))):
        raise ValueError("response holds a non-finite value")
    if freq[0] < 0 or np.any(np.diff(freq) <= 0):
        raise ValueError("frequencies must be non-negative and strictly increasing")
    if not np.any(np.abs(response) > 0):
        raise ValueError("response is zero everywhere")
    return freq, response


def bulk_delay(freq, response):
    """Least-squares slope of the unwrapped phase, weighted by |H|^2, through the origin."""
    phase = np.unwrap(np.angle(response))
    phase -= 2 * np.pi * np.round(phase[0] / (2 * np.pi))
    weight = np.abs(response) ** 2
    return -np.sum(weight * phase * freq) / (2 * np.pi * np.sum(weight * freq**2))


def pulse_response(freq, response, width=SYMBOL, edge=EDGE, step=1e-12, span=SPAN, lead=2e-9):
    """Time and output for one unit symbol launched at t = 0.

    The bulk delay is taken out before the response is interpolated onto the
    FFT grid and put back on the time axis, so a delay longer than span does
    not wrap. Below the lowest frequency given the response is held at its
    first value (real at dc), and above the highest it is zero.
    """
    freq, response = checked_response(freq, response)
    delay = step * np.round(bulk_delay(freq, response) / step)
    residual = response * np.exp(2j * np.pi * freq * delay)

    # a grid too coarse for the delay leaves phase jumps that unwrap cannot resolve
    jumps = np.abs(np.angle(residual[1:] / np.where(residual[:-1] == 0, 1, residual[:-1])))
    if np.any(jumps[(np.abs(residual[1:]) > 0) & (np.abs(residual[:-1]) > 0)] > np.pi / 2):
        raise ValueError("frequency grid too coarse for the delay of this response")

    count = int(np.round(span / step))
    count += count % 2
    grid = np.arange(count // 2 + 1) / (count * step)
    sampled = np.zeros(grid.size, dtype=complex)
    inside = grid <= freq[-1]
    sampled[inside] = (np.interp(grid[inside], freq, residual.real)
                       + 1j * np.interp(grid[inside], freq, residual.imag))
    sampled[0] = sampled[0].real

    spectrum = sampled * symbol_spectrum(grid, width, edge) * np.exp(-2j * np.pi * grid * lead)
    output = np.fft.irfft(spectrum, count) / step
    time = np.arange(count) * step + delay - lead
    return time, output
