#!/usr/bin/env python3
"""Synthetic block measurements in the model's input format, from closed-form responses.

Nothing here is simulated. The responses only resemble the lane's, so that the
model's code paths see realistic magnitudes until block measurements from the
transistor benches exist: python3 tests/cases/synthetic_blocks.py FILE [CORNER].
Only the DAC's transfer differs between corners: its step as the plan gives it,
and the cubic term fitted to the clocked thresholds of the transistor DAC with
the integrating pair and the DAC in one steered window, -2.68e-7 (tt),
-3.87e-7 (ss) and -6.83e-8 (ff) per code^2.
"""

import json
import sys

import numpy as np

FREQ = np.arange(20001) * 1e6
ROUTES = {"long": (8.0, 1.5e-9, 0.95), "short": (2.0, 0.5e-9, 0.985)}
SKIN_SHARE = 0.6
CTLE_DC_GAIN = 0.8
CTLE_PEAKING = 4.5
TOP_CODE_ZERO = 0.2e9
CTLE_POLE = 5e9
COMPRESSION_V = 2.0
OUTPUT_OFFSET = 2e-3
WINDOW = (60e-12, 100e-12, 560e-12, 600e-12)
WINDOW_GAIN = 0.98
OFFSETS = 40e-12 * np.arange(1, 17)
FLOOR = 1.4e8
LSB = {"tt": 2.17e-3, "ss": 2.06e-3, "ff": 2.28e-3}
CUBIC = {"tt": -2.68e-7, "ss": -3.87e-7, "ff": -6.83e-8}
DAC_CODES = (-256, -33, 33, 255)
SOURCE = ("synthetic: closed-form channel, CTLE, DC transfer and hs(t) from tests/cases/synthetic_blocks.py, "
          "not a simulation")


def channel(loss_db, delay, dc_gain, freq=FREQ):
    """Skin loss as exp(-k sqrt(j f)) and the rest as one pole, loss_db in all at 1 GHz."""
    ratio = freq / 1e9
    skin = SKIN_SHARE * loss_db / (20 * np.log10(np.e))
    pole = 1e9 / np.sqrt(10 ** ((1 - SKIN_SHARE) * loss_db / 10) - 1)
    return dc_gain * np.exp(-skin * np.sqrt(1j * ratio)) / (1 + 1j * freq / pole) * np.exp(-2j * np.pi * freq * delay)


def ctle(code, freq=FREQ):
    """Degenerated pair with a capacitor bank of code units: zero and first pole move together."""
    response = CTLE_DC_GAIN / (1 + 1j * freq / CTLE_POLE)
    if code:
        zero = TOP_CODE_ZERO * 15 / code
        response *= (1 + 1j * freq / zero) / (1 + 1j * freq / (CTLE_PEAKING * zero))
    return response


def window(offsets=OFFSETS):
    rise_start, rise_end, fall_start, fall_end = WINDOW
    shape = np.interp(offsets, WINDOW, [0.0, 1.0, 1.0, 0.0])
    area = ((fall_end + fall_start) - (rise_end + rise_start)) / 2
    return shape * WINDOW_GAIN / area


def dac_thresholds(corner):
    codes = np.array(DAC_CODES, float)
    return LSB[corner] / 2 + LSB[corner] * codes * (1 + CUBIC[corner] * codes**2)


def record(corner="tt"):
    dc_input = np.linspace(-0.6, 0.6, 121)
    dc_output = CTLE_DC_GAIN * COMPRESSION_V * np.tanh(dc_input / COMPRESSION_V) + OUTPUT_OFFSET
    responses = [ctle(code) for code in range(16)]
    result = {
        "corner": corner,
        "vdd": 1.8,
        "freq_hz": FREQ.tolist(),
        "channel": {},
        "ctle": {
            "codes": list(range(16)),
            "re": [response.real.tolist() for response in responses],
            "im": [response.imag.tolist() for response in responses],
        },
        "ctle_dc": {"code": 8, "input_v": dc_input.tolist(), "output_v": dc_output.tolist()},
        "aperture": {"offset_s": OFFSETS.tolist(), "hs_per_s": window().tolist(), "converged": [True] * OFFSETS.size,
                     "bounded": (window() == 0).tolist(), "floor_per_s": FLOOR,
                     "window_s": [(WINDOW[0] + WINDOW[1]) / 2, (WINDOW[2] + WINDOW[3]) / 2],
                     "impulse_width_s": 5e-12, "bias_v": 0.0},
        "dac": {"zero_v": LSB[corner] / 2, "codes": list(DAC_CODES), "threshold_v": dac_thresholds(corner).tolist()},
        "short_residual": 0.02,
        "source": SOURCE,
    }
    for route, (loss_db, delay, dc_gain) in ROUTES.items():
        response = channel(loss_db, delay, dc_gain)
        result["channel"][route] = {"re": response.real.tolist(), "im": response.imag.tolist()}
    return result


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3) or sys.argv[2:] and sys.argv[2] not in LSB:
        sys.exit("usage: python3 tests/cases/synthetic_blocks.py FILE [tt|ss|ff]")
    with open(sys.argv[1], "w") as file:
        json.dump(record(*sys.argv[2:]), file)
