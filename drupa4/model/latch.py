"""The slicer as the latch model of Low-power design techniques for high-speed serial links, slides 40 to 42.

A linear front end folds the slicer input with the sensitivity function hs(t),
an ideal sampler takes the result once a clock period, and the regenerative
amplifier and threshold detector reduce to the sign of the sample less the
threshold. hs(t) is bisected for a full decision within the evaluation time,
so the regeneration needs no term of its own. Times are referred to the CK
pin's rising 50% crossing of the window's phase.
"""

from dataclasses import dataclass

import numpy as np

from drupa4.model.link import STEP, UNIT_INTERVAL


@dataclass
class Aperture:
    """hs(t) on the model's time grid: kernel[k] holds hs(start + k step)."""
    start: float
    kernel: np.ndarray
    step: float = STEP

    @property
    def offsets(self):
        return self.start + self.step * np.arange(self.kernel.size)

    @property
    def gain(self):
        """DC gain from the slicer input to the decision, the integral of hs(t)."""
        return float(np.sum(self.kernel) * self.step)

    @property
    def centroid(self):
        return float(np.sum(self.offsets * self.kernel) / np.sum(self.kernel))


def aperture(offsets, hs, step=STEP):
    """hs(t) interpolated linearly between the measured offsets and zero outside them."""
    offsets = np.asarray(offsets, float)
    hs = np.asarray(hs, float)
    if offsets.ndim != 1 or offsets.size < 2 or hs.shape != offsets.shape:
        raise ValueError("hs(t) needs equal lists of at least two offsets and values")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(hs))) or np.any(np.diff(offsets) <= 0):
        raise ValueError("hs(t) offsets must rise and every value must be finite")
    first = int(np.ceil(offsets[0] / step - 1e-9))
    last = int(np.floor(offsets[-1] / step + 1e-9))
    grid = step * np.arange(first, last + 1)
    kernel = np.interp(grid, offsets, hs)
    if not np.sum(kernel) > 0:
        raise ValueError("hs(t) has no positive area")
    return Aperture(first * step, kernel, step)


def linear_front_end(time, signal, aperture):
    """Clock-edge times and the slicer-referred signal integral(signal(edge + t) hs(t) dt).

    The signal is one period of a periodic waveform, as the FFT pulse is, so
    the fold wraps around and every edge time of the period is covered.
    """
    time = np.asarray(time, float)
    signal = np.asarray(signal, float)
    step = time[1] - time[0]
    if abs(step - aperture.step) > 1e-6 * step:
        raise ValueError(f"signal step {step:g} s differs from the aperture step {aperture.step:g} s")
    if signal.size <= aperture.kernel.size:
        raise ValueError("signal is shorter than the aperture")
    kernel = np.zeros(signal.size)
    kernel[:aperture.kernel.size] = aperture.kernel
    folded = np.fft.irfft(np.fft.rfft(signal) * np.conj(np.fft.rfft(kernel)), signal.size) * step
    return time - aperture.start, folded


def onto_axis(common, edges, folded):
    """A slicer-referred pulse moved from its own clock-edge axis onto common, which differs by whole steps.

    Each response's pulse comes on an axis shifted by its own bulk delay. The pulse is one period
    of a periodic waveform, so it is rolled.
    """
    common = np.asarray(common, float)
    edges = np.asarray(edges, float)
    step = common[1] - common[0]
    shift = (edges[0] - common[0]) / step
    if edges.shape != common.shape or abs(shift - round(shift)) > 1e-6 \
            or abs((edges[1] - edges[0]) - step) > 1e-6 * step:
        raise ValueError("the pulse's clock-edge axis is not the common one shifted by whole steps")
    return np.roll(np.asarray(folded, float), int(round(shift)))


def ideal_sampler(edges, folded, delay, unit_interval=UNIT_INTERVAL):
    """Cursors of the slicer-referred pulse for a window centred delay after the launch.

    The window's clock edge falls half a symbol before its centre. Cursor n is
    what a symbol launched n symbols earlier adds, so the main cursor is
    cursors[main] and the precursors lie before it. delay may be an array,
    which gives one row of cursors a delay.
    """
    single = np.ndim(delay) == 0
    edge = np.atleast_1d(np.asarray(delay, float)) - unit_interval / 2
    first = int(np.ceil((edges[0] - edge.min()) / unit_interval))
    last = int(np.floor((edges[-1] - edge.max()) / unit_interval))
    if first > 0 or last < 0:
        raise ValueError("the pulse does not cover the main cursor at this delay")
    moments = edge[:, None] + unit_interval * np.arange(first, last + 1)[None, :]
    cursors = np.interp(moments, edges, folded)
    return (cursors[0] if single else cursors), -first


CODE_RANGE = (-256, 255)
TRANSFER_CODES = (-256, -33, 33, 255)


def threshold(code, lsb, zero, cubic):
    """Slicer-referred threshold of DAC code k: the code-0 threshold plus k LSB, bent by the cubic term.

    cubic is in 1/code^2. A pair that compresses more than the DAC's steering makes it positive,
    as the switched-tail integrator did; the steered integrator's is slightly negative.
    """
    code = np.asarray(code)
    return zero + lsb * code * (1 + cubic * code**2)


def checked_transfer(lsb, cubic):
    """lsb and cubic as floats, or ValueError when the transfer does not rise over the whole code range."""
    lsb, cubic = float(lsb), float(cubic)
    if not (np.isfinite(lsb) and np.isfinite(cubic)) or lsb <= 0:
        raise ValueError(f"the DAC transfer needs a positive LSB and a finite cubic term, not {lsb!r}, {cubic!r}")
    if 1 + 3 * cubic * max(abs(end) for end in CODE_RANGE) ** 2 <= 0:
        raise ValueError(f"a cubic term of {cubic:g} turns the DAC transfer back inside the code range")
    return lsb, cubic


def fit_transfer(codes, thresholds):
    """LSB and cubic term of the DAC transfer through clocked thresholds at codes -256, -33, 33 and 255.

    The spans from -33 to 33 and from -256 to 255 give two linear equations in lsb and
    lsb * cubic. The channel's own code-0 threshold drops out of both, so the zero comes from
    elsewhere, as for the linear transfer.
    """
    codes = [int(code) for code in codes]
    thresholds = np.asarray(thresholds, float)
    if sorted(codes) != list(TRANSFER_CODES) or thresholds.shape != (len(codes),):
        raise ValueError(f"the transfer takes one threshold at each of the codes {TRANSFER_CODES}")
    if not np.all(np.isfinite(thresholds)):
        raise ValueError("a DAC threshold is not finite")
    found = dict(zip(codes, thresholds))
    pairs = [(-33, 33), (-256, 255)]
    spans = np.array([found[high] - found[low] for low, high in pairs])
    if np.any(spans <= 0):
        raise ValueError("a DAC threshold is not above that of the lower code of its pair")
    terms = np.array([[high - low, high**3 - low**3] for low, high in pairs], float)
    lsb, bend = np.linalg.solve(terms, spans)
    if not lsb > 0:
        raise ValueError(f"the DAC thresholds give an LSB of {lsb:g} V")
    return checked_transfer(lsb, bend / lsb)


def decide(sample, level):
    """Threshold detector: 1 where the sample lies above the threshold."""
    return (np.asarray(sample) > level).astype(np.uint8)
