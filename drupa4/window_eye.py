"""The model's worst-case eye on the long route through the integrating windows of the clock window deck.

Each slicer channel's hs(t) is taken as a boxcar of unit area between the 50% points of its
integrator's local steering clock, as the clock window deck reads them against the bench clock
pins, in place of the hs(t) that the model bench bisects on transistors. The channel and the CTLE
at every code come from the same ac deck as the block measurements, and the outer levels from the
CTLE's DC transfer.
"""

import math

import numpy as np

from drupa4 import blocks, lane
from drupa4.model import corner, distortion, latch, link

# the boxcar misses the soft opening and the early close of the bisected hs(t), and its own best
# delay fell 13 to 31 ps ahead of the model's at tt, ss and ff, so the eye is taken at the best
# delay within the drift row's 50 ps of the lane's delay
REACH = 50e-12
DELAY_STEP = 1e-12


def boxcar(opens, closes, step=link.STEP):
    """hs(t) of unit area from opens to closes, the end cells weighted by their overlap."""
    opens, closes = float(opens), float(closes)
    if not (math.isfinite(opens) and math.isfinite(closes)) or not opens < closes:
        raise ValueError(f"a window from {opens:g} to {closes:g} s is not a finite rising pair")
    first = int(math.floor(opens / step + 0.5))
    last = int(math.ceil(closes / step - 0.5))
    centres = step * np.arange(first, last + 1)
    overlap = np.minimum(centres + step / 2, closes) - np.maximum(centres - step / 2, opens)
    kernel = np.clip(overlap, 0, None) / step / (closes - opens)
    return latch.Aperture(first * step, kernel, step)


def window_edges(found, unit_interval=link.UNIT_INTERVAL):
    """Opening and closing of each slicer channel's window after its pin's rising edge.

    found maps each channel (hi_e ... err_o) to its window's lag behind the centre of the pin's
    high half and its width, as the clock window deck measures them; the pin is high for one UI.
    """
    channels = [f"{slicer}_{phase}" for phase in "eo" for slicer in ("hi", "mid", "lo", "err")]
    edges = {}
    for name in channels:
        try:
            lag, width = (float(value) for value in found[name])
        except (KeyError, TypeError, ValueError):
            raise ValueError(f"no window lag and width for channel {name}") from None
        if not (math.isfinite(lag) and math.isfinite(width)) or not 0 < width < 2 * unit_interval:
            raise ValueError(f"channel {name} has a window of lag {lag:g} s and width {width:g} s")
        centre = unit_interval / 2 + lag
        edges[name] = (centre - width / 2, centre + width / 2)
    return edges


def eye_scans(freq, channel, ctle, levels, windows, delays):
    """Worst-case eyes (hi, mid, lo), codes x windows x delays x 3."""
    scans = []
    for opens, closes in windows:
        edges, folded = corner.slicer_pulses(freq, channel, ctle, boxcar(opens, closes))
        scans.append([distortion.eye_scan(edges, pulse, delays, levels) for pulse in folded])
    return np.swapaxes(np.array(scans), 0, 1)


def delay_range(centre=lane.CLOCK_DELAY_LONG, reach=REACH, step=DELAY_STEP):
    count = int(round(reach / step))
    return centre + step * np.arange(-count, count + 1)


def best(scans, delays):
    """Code, delay and eye with the largest worst-case eye, the worst over windows and thresholds.

    scans[code, window, delay] holds the three eyes. The worst eye at each code and delay is
    the smallest over every window, because rx_ctrl sets one CTLE code for all channels.
    """
    scans = np.asarray(scans, float)
    delays = np.asarray(delays, float)
    if scans.ndim != 4 or scans.shape[0] == 0 or scans.shape[1] == 0 \
            or scans.shape[2:] != (delays.size, len(distortion.THRESHOLDS)):
        raise ValueError(f"eye scans {scans.shape} must be codes x windows x {delays.size} delays x 3 eyes")
    if not np.all(np.isfinite(scans)):
        raise ValueError("an eye is not finite")
    worst = scans.min(axis=(1, 3))
    code, index = (int(value) for value in np.unravel_index(int(np.argmax(worst)), worst.shape))
    return code, float(delays[index]), float(worst[code, index])


def front_end(place, folder):
    """Channel with pads and termination, CTLE ac of every code, and the outer-to-inner level ratio."""
    freq, long_pad, _, ctle = blocks.ac_responses(place, folder / "ac")
    dc_input, dc_output = blocks.ctle_dc(place, folder / "ctle_dc")
    ratio = link.level_ratio(dc_input, dc_output, link.pad_inner_level(long_pad))
    return freq, long_pad, ctle, ratio


def figures(freq, channel, ctle, ratio, found, applied=lane.CLOCK_DELAY_LONG, reach=REACH):
    """The eye at the best code and delay within reach of the applied delay, and at the applied delay."""
    levels = link.symbol_levels(ratio / 3)
    windows = list(window_edges(found).values())
    delays = delay_range(applied, reach)
    scans = eye_scans(freq, channel, ctle, levels, windows, delays)
    code, delay, eye = best(scans, delays)
    middle = int(np.argmin(np.abs(delays - applied)))
    fixed_code, _, fixed_eye = best(scans[:, :, middle:middle + 1], delays[middle:middle + 1])
    return {
        "model_window_eye_mv": 1e3 * eye,
        "model_window_code": code,
        "model_window_delay_ps": 1e12 * delay,
        "model_window_fixed_eye_mv": 1e3 * fixed_eye,
        "model_window_fixed_code": fixed_code,
        "model_window_level_ratio": ratio,
    }


def measure(place, folder, found):
    freq, channel, ctle, ratio = front_end(place, folder)
    return figures(freq, channel, ctle, ratio, found)
